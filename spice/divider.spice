.subckt divider CKP CKN IP IN QP QN IDIV VDD GND

* input coupling
XCP CKP BP cap_cmim w=26u l=26u $ 1 pF, 50 ohm at 3.15 GHz
XCN CKN BN cap_cmim w=26u l=26u $ as XCP
XRBP BIAS BP GND rppd w=1u l=19.19u b=0 $ 5 kohm, 100 times the coupling reactance
XRBN BIAS BN GND rppd w=1u l=19.19u b=0 $ as XRBP

* input bias at VDD - 0.7 V
* While the divider divides, the clock tail node rides up on each 2 x LO peak, so the
* bias sits 0.1 V lower than the 0.6 V that kept XQCT within 1.5 V at rest.
XRBIAS VDD BIAS GND rppd w=1u l=26.92u b=0 $ 7 kohm, 0.7 V at 100 uA
XQDIODE BIAS BIAS DBIAS GND npn13G2 Nx=1 $ keeps XQBIAS below 1.45 V
XQBIAS DBIAS IDIV EBIAS GND npn13G2 Nx=1 $ unit device, 1:1 with XQREF
XREBIAS EBIAS GND GND rppd w=1u l=3.62u b=0 $ 1 kohm, as XREREF
XCBIAS BIAS GND cap_cmim w=36u l=36u $ 2 pF

* tail reference
XQREF IDIV IDIV EREF GND npn13G2 Nx=1 $ unit device
XREREF EREF GND GND rppd w=1u l=3.62u b=0 $ 1 kohm, 0.1 V at IDIV
XCREF IDIV GND cap_cmim w=26u l=26u $ 1 pF, keeps clock kickback off the mirror

* clock buffer tail, 3 units
XQCT1 CTAIL IDIV ECT GND npn13G2 Nx=1 $ 3 x 100 uA
XQCT2 CTAIL IDIV ECT GND npn13G2 Nx=1
XQCT3 CTAIL IDIV ECT GND npn13G2 Nx=1
XRECT ECT GND GND rppd w=3u l=3.62u b=0 $ 3 x the XREREF width

* clock buffer pair
* Four units a side, because 8.7 mV of offset here is 2 deg of quadrature error; two a
* side left 1.7 deg in twelve mismatch samples at slow_cold.
XQCKA1 CKN_BUF BP CTAIL GND npn13G2 Nx=1
XQCKA2 CKN_BUF BP CTAIL GND npn13G2 Nx=1
XQCKA3 CKN_BUF BP CTAIL GND npn13G2 Nx=1
XQCKA4 CKN_BUF BP CTAIL GND npn13G2 Nx=1
XQCKB1 CKP_BUF BN CTAIL GND npn13G2 Nx=1
XQCKB2 CKP_BUF BN CTAIL GND npn13G2 Nx=1
XQCKB3 CKP_BUF BN CTAIL GND npn13G2 Nx=1
XQCKB4 CKP_BUF BN CTAIL GND npn13G2 Nx=1

* clock buffer loads
* The high clock level sits XRCC x 0.3 mA below VDD, and that drop is the Vce of the
* latch clock pairs, so it must not follow the supply.
XRCC VDD CKCM GND rppd w=2u l=11.94u b=0 $ 1.58 kohm, common mode at VDD - 0.55 V
XRCP CKCM CKP_BUF GND rppd w=2u l=3.59u b=0 $ 500 ohm, 300 mVpp differential clock
XRCN CKCM CKN_BUF GND rppd w=2u l=3.59u b=0 $ as XRCP

* master latch, transparent while CKP is high
* It tracks the slave's inverted output, so QN drives the side that sets IP.
XQMK1 MTRACK CKP_BUF MTAIL GND npn13G2 Nx=1
XQMK2 MHOLD CKN_BUF MTAIL GND npn13G2 Nx=1
XQMD1 IN QN MTRACK GND npn13G2 Nx=1
XQMD2 IP QP MTRACK GND npn13G2 Nx=1
XQMX1 IN IP MHOLD GND npn13G2 Nx=1
XQMX2 IP IN MHOLD GND npn13G2 Nx=1
XRMP VDD IP GND rppd w=2u l=3.2u b=0 $ 450 ohm, 225 mV swing at 0.5 mA
XRMN VDD IN GND rppd w=2u l=3.2u b=0 $ as XRMP

* master tail, 5 units
XQMT1 MTAIL IDIV EMT GND npn13G2 Nx=1 $ 5 x 100 uA
XQMT2 MTAIL IDIV EMT GND npn13G2 Nx=1
XQMT3 MTAIL IDIV EMT GND npn13G2 Nx=1
XQMT4 MTAIL IDIV EMT GND npn13G2 Nx=1
XQMT5 MTAIL IDIV EMT GND npn13G2 Nx=1
XREMT EMT GND GND rppd w=5u l=3.62u b=0 $ 5 x the XREREF width

* slave latch, transparent while CKN is high
XQSK1 STRACK CKN_BUF STAIL GND npn13G2 Nx=1
XQSK2 SHOLD CKP_BUF STAIL GND npn13G2 Nx=1
XQSD1 QN IP STRACK GND npn13G2 Nx=1
XQSD2 QP IN STRACK GND npn13G2 Nx=1
XQSX1 QN QP SHOLD GND npn13G2 Nx=1
XQSX2 QP QN SHOLD GND npn13G2 Nx=1
XRSP VDD QP GND rppd w=2u l=3.2u b=0 $ as XRMP
XRSN VDD QN GND rppd w=2u l=3.2u b=0 $ as XRMP

* slave tail, 5 units
XQST1 STAIL IDIV EST GND npn13G2 Nx=1 $ 5 x 100 uA
XQST2 STAIL IDIV EST GND npn13G2 Nx=1
XQST3 STAIL IDIV EST GND npn13G2 Nx=1
XQST4 STAIL IDIV EST GND npn13G2 Nx=1
XQST5 STAIL IDIV EST GND npn13G2 Nx=1
XREST EST GND GND rppd w=5u l=3.62u b=0 $ as XREMT

* est. wire
XWCKP CKP_BUF GND cparasitic c=15f $ est. clock buffer to both latches
XWCKN CKN_BUF GND cparasitic c=15f $ est. as XWCKP
XWIP IP GND cparasitic c=10f $ est. master to slave
XWIN IN GND cparasitic c=10f $ est. as XWIP
XWQP QP GND cparasitic c=10f $ est. slave to master
XWQN QN GND cparasitic c=10f $ est. as XWQP
XWCTAIL CTAIL GND cparasitic c=5f $ est. tail array to the pair
XWMTAIL MTAIL GND cparasitic c=5f $ est. as XWCTAIL
XWSTAIL STAIL GND cparasitic c=5f $ est. as XWCTAIL

.ends divider
