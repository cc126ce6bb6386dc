.subckt lowpass INP INN OUTP OUTN GND

* series arms
XRP INP OUTP GND rppd w=4u l=7.17u b=0 $ 480 ohm, below the 500 ohm limit for gain
XRN INN OUTN GND rppd w=4u l=7.17u b=0 $ as XRP

* differential capacitor, 4 x 5.2 pF
* Plates alternate between the pairs so that each output sees the same bottom-plate load.
XC1 OUTP OUTN cap_cmim w=59u l=59u $ 20.9 pF, 5 MHz with 1.4 kohm and the pins
XC2 OUTP OUTN cap_cmim w=59u l=59u
XC3 OUTN OUTP cap_cmim w=59u l=59u
XC4 OUTN OUTP cap_cmim w=59u l=59u

* est. wire
XWOUTP OUTP GND cparasitic c=20f $ est. to the BBP pad
XWOUTN OUTN GND cparasitic c=20f $ est. to the BBN pad

.ends lowpass
