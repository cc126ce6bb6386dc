"""I/Q balance of the conversion with mismatch: each sample's gain and phase error, the
image rejection they give and the baseband offsets, with the worst of each."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("gain_db", "gain_q_db", "iq_phase_error_signed_deg", "offset_i_mv", "offset_q_mv")


class ReadError(ValueError):
    """A run log that lacks a figure or holds one that can't be read."""


def image_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of a quadrature pair whose Q path differs from I by gain_error_db in
    gain and phase_error_deg in phase."""
    ratio = 10 ** (gain_error_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio**2
    image = 1 - 2 * ratio * cosine + ratio**2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def figures(log):
    """{name: value} of the conversion figures that a run log printed, the last of each."""
    found = {}
    for name in FIGURES:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not matches:
            raise ReadError(f"no {name} in the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise ReadError(f"{name} = {matches[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReadError(f"{name} is not finite")
        found[name] = value
    return found


def sample(log):
    """One sample's balance: Q less I gain, Q against I phase less 90 deg, image rejection and
    both offsets."""
    found = figures(log)
    gain_error = found["gain_q_db"] - found["gain_db"]
    phase_error = found["iq_phase_error_signed_deg"]
    return {
        "errors": len(re.findall(r"(?m)^Error", log)),
        "gain_db": found["gain_db"],
        "gain_error_db": gain_error,
        "phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(gain_error, phase_error),
        "offset_i_mv": found["offset_i_mv"],
        "offset_q_mv": found["offset_q_mv"],
    }


def worst(samples):
    """The worst of each figure over the samples that ran without an ngspice error: largest
    magnitude of an error or of each channel's offset, least image rejection."""
    values = [entry for entry in samples.values() if not entry["errors"]]
    if not values:
        raise ReadError("no sample ran without an error")
    return {
        "gain_error_db": max((entry["gain_error_db"] for entry in values), key=abs),
        "phase_error_deg": max((entry["phase_error_deg"] for entry in values), key=abs),
        "image_rejection_db": min(entry["image_rejection_db"] for entry in values),
        "offset_i_mv": max((entry["offset_i_mv"] for entry in values), key=abs),
        "offset_q_mv": max((entry["offset_q_mv"] for entry in values), key=abs),
    }


def table(samples, label):
    """An RST table of every sample and the worst, captioned with the run's label."""
    rule = "   ========  ==========  ===========  ============  =========  ==========  ==========  ======"
    rows = [f".. table:: I/Q balance with mismatch at tt, {label}", "", rule,
            "   Sample    Gain (dB)   Q - I (dB)   Phase (deg)   IRR (dB)   I off (mV)  Q off (mV)  Run",
            rule]
    for name, entry in samples.items():
        rows.append(f"   {name:<8}  {entry['gain_db']:<10.3f}  {entry['gain_error_db']:<+11.3f}  "
                    f"{entry['phase_error_deg']:<+12.3f}  {entry['image_rejection_db']:<9.1f}  "
                    f"{entry['offset_i_mv']:<+10.2f}  {entry['offset_q_mv']:<+10.2f}  "
                    f"{'error' if entry['errors'] else 'ok'}")
    extreme = worst(samples)
    rows.append(f"   {'worst':<8}  {'':<10}  {extreme['gain_error_db']:<+11.3f}  {extreme['phase_error_deg']:<+12.3f}  "
                f"{extreme['image_rejection_db']:<9.1f}  {extreme['offset_i_mv']:<+10.2f}  {extreme['offset_q_mv']:<+10.2f}  ok only")
    rows.append(rule)
    return "\n".join(rows) + "\n"


def collect(folder):
    """{sample: balance} from each sample folder's run.log below folder, in sample order."""
    logs = sorted(Path(folder).glob("*/run.log"),
                  key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.parent.name)])
    if not logs:
        raise ReadError(f"no run.log below {folder}")
    samples = {}
    for log in logs:
        match = re.search(r"sample_?(\d+)", log.parent.name)
        name = match[1] if match else log.parent.name
        try:
            samples[name] = sample(log.read_text(errors="replace"))
        except ReadError as error:
            raise ReadError(f"{log}: {error}") from None
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the bench's run folder, holding one folder a sample")
    parser.add_argument("--label", required=True, help="the run's name for the table caption")
    parser.add_argument("--output", help="RST file for the datasheet")
    args = parser.parse_args(argv)
    try:
        samples = collect(args.folder)
    except (OSError, ReadError) as error:
        print(f"iq_balance: {error}", file=sys.stderr)
        return 1
    text = table(samples, args.label)
    print(text)
    if args.output:
        Path(args.output).write_text(".. generated by python3 -m tokl1fe.iq_balance (make iq_mismatch); do not edit\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
