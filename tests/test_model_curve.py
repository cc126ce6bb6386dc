import pytest

from tokl1fe.model_curve import PARAMETERS, CurveError, parameters

LOG = ("blocks: trim code 9\nmodel parameters: r_in 358.42, a1 7.1491, a3 10.809, en 7.5109e-10, r_lo 8966.2, "
       "g_lo 2.8957, v_q 0.23004, v_sw 0.10084, gm1 0.0093294, gm3 -0.013587, in_if 1.5772e-11, r_load 558.83, "
       "r_lp 482.16, c_lp 2.0935e-11\nfit: commutation 1.233\n")


def test_parameters_of_a_model_bench_log():
    found = parameters(LOG)
    assert list(found) == list(PARAMETERS)
    assert found["a1"] == 7.1491
    assert found["gm3"] == -0.013587
    assert found["c_lp"] == 2.0935e-11


@pytest.mark.parametrize("log", [
    "no parameters here\n",
    LOG.replace(", c_lp 2.0935e-11", ""),
    LOG.replace("a1 7.1491", "a1 seven"),
    LOG.replace("a1 7.1491", "a1 nan"),
    LOG.replace("r_lp 482.16", "r_lp 482.16, r_lp 482.16"),
    LOG + LOG,
])
def test_parameters_refuses_garbled_logs(log):
    with pytest.raises(CurveError):
        parameters(log)
