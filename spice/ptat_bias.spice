* PTAT bias cell: delta-Vbe core, trimmed rppd, LNA reference branch
.subckt ptat_bias VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN A AM EF ES VDD GND

* Q1, 16 units
* 16:128 rather than 8:64 halves the core's share of the pre-trim spread
XQ1_01 BASE BASE GND GND npn13G2 Nx=1 $ 0.78 uA a unit at 27 C
XQ1_02 BASE BASE GND GND npn13G2 Nx=1
XQ1_03 BASE BASE GND GND npn13G2 Nx=1
XQ1_04 BASE BASE GND GND npn13G2 Nx=1
XQ1_05 BASE BASE GND GND npn13G2 Nx=1
XQ1_06 BASE BASE GND GND npn13G2 Nx=1
XQ1_07 BASE BASE GND GND npn13G2 Nx=1
XQ1_08 BASE BASE GND GND npn13G2 Nx=1
XQ1_09 BASE BASE GND GND npn13G2 Nx=1
XQ1_10 BASE BASE GND GND npn13G2 Nx=1
XQ1_11 BASE BASE GND GND npn13G2 Nx=1
XQ1_12 BASE BASE GND GND npn13G2 Nx=1
XQ1_13 BASE BASE GND GND npn13G2 Nx=1
XQ1_14 BASE BASE GND GND npn13G2 Nx=1
XQ1_15 BASE BASE GND GND npn13G2 Nx=1
XQ1_16 BASE BASE GND GND npn13G2 Nx=1

* Q2, 128 units, eight times Q1's area
XQ2_001 C2 BASE E2 GND npn13G2 Nx=1 $ 98 nA a unit, delta-Vbe = VT ln 8
XQ2_002 C2 BASE E2 GND npn13G2 Nx=1
XQ2_003 C2 BASE E2 GND npn13G2 Nx=1
XQ2_004 C2 BASE E2 GND npn13G2 Nx=1
XQ2_005 C2 BASE E2 GND npn13G2 Nx=1
XQ2_006 C2 BASE E2 GND npn13G2 Nx=1
XQ2_007 C2 BASE E2 GND npn13G2 Nx=1
XQ2_008 C2 BASE E2 GND npn13G2 Nx=1
XQ2_009 C2 BASE E2 GND npn13G2 Nx=1
XQ2_010 C2 BASE E2 GND npn13G2 Nx=1
XQ2_011 C2 BASE E2 GND npn13G2 Nx=1
XQ2_012 C2 BASE E2 GND npn13G2 Nx=1
XQ2_013 C2 BASE E2 GND npn13G2 Nx=1
XQ2_014 C2 BASE E2 GND npn13G2 Nx=1
XQ2_015 C2 BASE E2 GND npn13G2 Nx=1
XQ2_016 C2 BASE E2 GND npn13G2 Nx=1
XQ2_017 C2 BASE E2 GND npn13G2 Nx=1
XQ2_018 C2 BASE E2 GND npn13G2 Nx=1
XQ2_019 C2 BASE E2 GND npn13G2 Nx=1
XQ2_020 C2 BASE E2 GND npn13G2 Nx=1
XQ2_021 C2 BASE E2 GND npn13G2 Nx=1
XQ2_022 C2 BASE E2 GND npn13G2 Nx=1
XQ2_023 C2 BASE E2 GND npn13G2 Nx=1
XQ2_024 C2 BASE E2 GND npn13G2 Nx=1
XQ2_025 C2 BASE E2 GND npn13G2 Nx=1
XQ2_026 C2 BASE E2 GND npn13G2 Nx=1
XQ2_027 C2 BASE E2 GND npn13G2 Nx=1
XQ2_028 C2 BASE E2 GND npn13G2 Nx=1
XQ2_029 C2 BASE E2 GND npn13G2 Nx=1
XQ2_030 C2 BASE E2 GND npn13G2 Nx=1
XQ2_031 C2 BASE E2 GND npn13G2 Nx=1
XQ2_032 C2 BASE E2 GND npn13G2 Nx=1
XQ2_033 C2 BASE E2 GND npn13G2 Nx=1
XQ2_034 C2 BASE E2 GND npn13G2 Nx=1
XQ2_035 C2 BASE E2 GND npn13G2 Nx=1
XQ2_036 C2 BASE E2 GND npn13G2 Nx=1
XQ2_037 C2 BASE E2 GND npn13G2 Nx=1
XQ2_038 C2 BASE E2 GND npn13G2 Nx=1
XQ2_039 C2 BASE E2 GND npn13G2 Nx=1
XQ2_040 C2 BASE E2 GND npn13G2 Nx=1
XQ2_041 C2 BASE E2 GND npn13G2 Nx=1
XQ2_042 C2 BASE E2 GND npn13G2 Nx=1
XQ2_043 C2 BASE E2 GND npn13G2 Nx=1
XQ2_044 C2 BASE E2 GND npn13G2 Nx=1
XQ2_045 C2 BASE E2 GND npn13G2 Nx=1
XQ2_046 C2 BASE E2 GND npn13G2 Nx=1
XQ2_047 C2 BASE E2 GND npn13G2 Nx=1
XQ2_048 C2 BASE E2 GND npn13G2 Nx=1
XQ2_049 C2 BASE E2 GND npn13G2 Nx=1
XQ2_050 C2 BASE E2 GND npn13G2 Nx=1
XQ2_051 C2 BASE E2 GND npn13G2 Nx=1
XQ2_052 C2 BASE E2 GND npn13G2 Nx=1
XQ2_053 C2 BASE E2 GND npn13G2 Nx=1
XQ2_054 C2 BASE E2 GND npn13G2 Nx=1
XQ2_055 C2 BASE E2 GND npn13G2 Nx=1
XQ2_056 C2 BASE E2 GND npn13G2 Nx=1
XQ2_057 C2 BASE E2 GND npn13G2 Nx=1
XQ2_058 C2 BASE E2 GND npn13G2 Nx=1
XQ2_059 C2 BASE E2 GND npn13G2 Nx=1
XQ2_060 C2 BASE E2 GND npn13G2 Nx=1
XQ2_061 C2 BASE E2 GND npn13G2 Nx=1
XQ2_062 C2 BASE E2 GND npn13G2 Nx=1
XQ2_063 C2 BASE E2 GND npn13G2 Nx=1
XQ2_064 C2 BASE E2 GND npn13G2 Nx=1
XQ2_065 C2 BASE E2 GND npn13G2 Nx=1
XQ2_066 C2 BASE E2 GND npn13G2 Nx=1
XQ2_067 C2 BASE E2 GND npn13G2 Nx=1
XQ2_068 C2 BASE E2 GND npn13G2 Nx=1
XQ2_069 C2 BASE E2 GND npn13G2 Nx=1
XQ2_070 C2 BASE E2 GND npn13G2 Nx=1
XQ2_071 C2 BASE E2 GND npn13G2 Nx=1
XQ2_072 C2 BASE E2 GND npn13G2 Nx=1
XQ2_073 C2 BASE E2 GND npn13G2 Nx=1
XQ2_074 C2 BASE E2 GND npn13G2 Nx=1
XQ2_075 C2 BASE E2 GND npn13G2 Nx=1
XQ2_076 C2 BASE E2 GND npn13G2 Nx=1
XQ2_077 C2 BASE E2 GND npn13G2 Nx=1
XQ2_078 C2 BASE E2 GND npn13G2 Nx=1
XQ2_079 C2 BASE E2 GND npn13G2 Nx=1
XQ2_080 C2 BASE E2 GND npn13G2 Nx=1
XQ2_081 C2 BASE E2 GND npn13G2 Nx=1
XQ2_082 C2 BASE E2 GND npn13G2 Nx=1
XQ2_083 C2 BASE E2 GND npn13G2 Nx=1
XQ2_084 C2 BASE E2 GND npn13G2 Nx=1
XQ2_085 C2 BASE E2 GND npn13G2 Nx=1
XQ2_086 C2 BASE E2 GND npn13G2 Nx=1
XQ2_087 C2 BASE E2 GND npn13G2 Nx=1
XQ2_088 C2 BASE E2 GND npn13G2 Nx=1
XQ2_089 C2 BASE E2 GND npn13G2 Nx=1
XQ2_090 C2 BASE E2 GND npn13G2 Nx=1
XQ2_091 C2 BASE E2 GND npn13G2 Nx=1
XQ2_092 C2 BASE E2 GND npn13G2 Nx=1
XQ2_093 C2 BASE E2 GND npn13G2 Nx=1
XQ2_094 C2 BASE E2 GND npn13G2 Nx=1
XQ2_095 C2 BASE E2 GND npn13G2 Nx=1
XQ2_096 C2 BASE E2 GND npn13G2 Nx=1
XQ2_097 C2 BASE E2 GND npn13G2 Nx=1
XQ2_098 C2 BASE E2 GND npn13G2 Nx=1
XQ2_099 C2 BASE E2 GND npn13G2 Nx=1
XQ2_100 C2 BASE E2 GND npn13G2 Nx=1
XQ2_101 C2 BASE E2 GND npn13G2 Nx=1
XQ2_102 C2 BASE E2 GND npn13G2 Nx=1
XQ2_103 C2 BASE E2 GND npn13G2 Nx=1
XQ2_104 C2 BASE E2 GND npn13G2 Nx=1
XQ2_105 C2 BASE E2 GND npn13G2 Nx=1
XQ2_106 C2 BASE E2 GND npn13G2 Nx=1
XQ2_107 C2 BASE E2 GND npn13G2 Nx=1
XQ2_108 C2 BASE E2 GND npn13G2 Nx=1
XQ2_109 C2 BASE E2 GND npn13G2 Nx=1
XQ2_110 C2 BASE E2 GND npn13G2 Nx=1
XQ2_111 C2 BASE E2 GND npn13G2 Nx=1
XQ2_112 C2 BASE E2 GND npn13G2 Nx=1
XQ2_113 C2 BASE E2 GND npn13G2 Nx=1
XQ2_114 C2 BASE E2 GND npn13G2 Nx=1
XQ2_115 C2 BASE E2 GND npn13G2 Nx=1
XQ2_116 C2 BASE E2 GND npn13G2 Nx=1
XQ2_117 C2 BASE E2 GND npn13G2 Nx=1
XQ2_118 C2 BASE E2 GND npn13G2 Nx=1
XQ2_119 C2 BASE E2 GND npn13G2 Nx=1
XQ2_120 C2 BASE E2 GND npn13G2 Nx=1
XQ2_121 C2 BASE E2 GND npn13G2 Nx=1
XQ2_122 C2 BASE E2 GND npn13G2 Nx=1
XQ2_123 C2 BASE E2 GND npn13G2 Nx=1
XQ2_124 C2 BASE E2 GND npn13G2 Nx=1
XQ2_125 C2 BASE E2 GND npn13G2 Nx=1
XQ2_126 C2 BASE E2 GND npn13G2 Nx=1
XQ2_127 C2 BASE E2 GND npn13G2 Nx=1
XQ2_128 C2 BASE E2 GND npn13G2 Nx=1

* core cascodes
XQC1 A A BASE GND npn13G2 Nx=6 $ diode, sets A at 2 Vbe so that Q1 and Q2 both sit one Vbe high; six, not eight, so that no Nx here equals the reference unit count that the extraction groups
XQC2 PG A C2 GND npn13G2 Nx=6 $ same size as XQC1, holds Q2's Vce near Q1's

* trimmed PTAT resistor
* a set TRIM bit shorts its segment, so the current rises with the code
* The fixed part puts the middle of the range between the three-sigma spreads of the
* extracted cell at slow_cold and fast_hot. Wider units covered both with room to spare,
* but their larger half step left one fast_hot sample at 5.2 % after trim.
XRFIX E2 TC GND rppd w=2e-6 l=26.2e-6 b=0 $ 3.41 kohm
* rsil's +3100 ppm/K against rppd's +170 adds 160 ppm/K to the whole resistor. Without
* it the trimmed LNA current ran 1 % under T/300 K at -20 C and 0.7 to 1.2 % over it at
* 85 C, across the three corners, from the base currents and the mirrors.
XRTC TC T3 GND rsil w=0.8e-6 l=27e-6 b=0 $ 236 ohm, 5.5 % of the resistor
XRT3_1 T3 T3_1 GND rppd w=4e-6 l=1.425e-6 b=0 $ 8 units
XRT3_2 T3_1 T3_2 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_3 T3_2 T3_3 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_4 T3_3 T3_4 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_5 T3_4 T3_5 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_6 T3_5 T3_6 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_7 T3_6 T3_7 GND rppd w=4e-6 l=1.425e-6 b=0
XRT3_8 T3_7 T2 GND rppd w=4e-6 l=1.425e-6 b=0
XMT3 T3 TRIM3 T2 GND sg13_lv_nmos w=160u l=0.13u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u $ 3.7 ohm at 1.2 V, small against the unit so the MSB step stays near one LSB
XRT2_1 T2 T2_1 GND rppd w=4e-6 l=1.425e-6 b=0 $ 4 units
XRT2_2 T2_1 T2_2 GND rppd w=4e-6 l=1.425e-6 b=0
XRT2_3 T2_2 T2_3 GND rppd w=4e-6 l=1.425e-6 b=0
XRT2_4 T2_3 T1 GND rppd w=4e-6 l=1.425e-6 b=0
XMT2 T2 TRIM2 T1 GND sg13_lv_nmos w=160u l=0.13u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u
XRT1_1 T1 T1_1 GND rppd w=4e-6 l=1.425e-6 b=0 $ 2 units
XRT1_2 T1_1 T0 GND rppd w=4e-6 l=1.425e-6 b=0
XMT1 T1 TRIM1 T0 GND sg13_lv_nmos w=160u l=0.13u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u
XRT0_1 T0 GND GND rppd w=4e-6 l=1.425e-6 b=0 $ 110 ohm unit, 2.5 % of the resistor
XMT0 T0 TRIM0 GND GND sg13_lv_nmos w=160u l=0.13u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u

* PMOS mirror, 12.5 uA a unit
XMP1 S1 PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ unit, 0.18 V overdrive leaves 0.3 V for the cascode at 2.25 V
XMC1 AM PC S1 VDD sg13_hv_pmos w=40u l=1u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ cascode, L = 1 um for a lower Vsg; AM meets A outside the cell
XMP2 S2 PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ unit, diode through its cascode
XMC2 PG PC S2 VDD sg13_hv_pmos w=40u l=1u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ as XMC1
XMPR SR PG VDD VDD sg13_hv_pmos w=880u l=2u ng=88 as=171p ad=167.2p ps=934.2u pd=913.44u $ 22 units, 275 uA into the LNA reference
XMCR X PC SR VDD sg13_hv_pmos w=880u l=1u ng=88 as=171p ad=167.2p ps=934.2u pd=913.44u $ as XMC1

* outputs, 8 units and 100 uA each
XMPMI SMI PG VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ I mixer reference
XMCMI IMIXI PC SMI VDD sg13_hv_pmos w=320u l=1u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ as XMC1
XMPMQ SMQ PG VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ Q mixer reference
XMCMQ IMIXQ PC SMQ VDD sg13_hv_pmos w=320u l=1u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ as XMC1
XMPLI SLI PG VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ I LO buffer
XMCLI ILOI PC SLI VDD sg13_hv_pmos w=320u l=1u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ as XMC1
XMPLQ SLQ PG VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ Q LO buffer
XMCLQ ILOQ PC SLQ VDD sg13_hv_pmos w=320u l=1u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ as XMC1
XMPD SD PG VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ divider
XMCD IDIV PC SD VDD sg13_hv_pmos w=320u l=1u ng=32 as=64.6p ad=60.8p ps=352.92u pd=332.16u $ as XMC1

* cascode gate
XQPC DPC BASE GND GND npn13G2 Nx=4 $ a quarter of Q1, 3.1 uA
XRPC PC DPC GND rppd w=0.5e-6 l=25e-6 b=9 $ 130 kohm, 0.4 V drop keeps XQPC below 1.2 V at 2.75 V
XMPB PC PC VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ Vsg = Vth + 0.5 V, cascodes a third of the way into their window

* start-up
* SU stays high until the mirror itself carries current, and the pull-downs then open
* every branch. The sense is on current rather than on A, because leakage can float A
* to 0.69 V in a dead cell, enough to turn on an NMOS at ff and -20 C.
XMSW SU GND SW VDD sg13_hv_pmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ about 1.5 uA, weak pull-up
XMPS SS PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ a quarter unit, 3.1 uA
XMCS SN PC SS VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ as XMC1, a quarter
XMND SN SN GND GND sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ diode of the sense mirror
XMNS SU SN GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 12.5 uA, eight times the pull-up, so SU falls only once the core runs
XMSG PG SU GND GND sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ opens the mirror
XMSC PC SU GND GND sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ opens the cascodes

* LNA reference, a quarter of one LNA device
XQR1 CR BREF EREF GND npn13G2 Nx=1 $ 34 uA a unit, the LNA's density
XQR2 CR BREF EREF GND npn13G2 Nx=1
XQR3 CR BREF EREF GND npn13G2 Nx=1
XQR4 CR BREF EREF GND npn13G2 Nx=1
XQR5 CR BREF EREF GND npn13G2 Nx=1
XQR6 CR BREF EREF GND npn13G2 Nx=1
XQR7 CR BREF EREF GND npn13G2 Nx=1
XQR8 CR BREF EREF GND npn13G2 Nx=1
XRB1 VB RB1 GND rppd w=2e-6 l=154e-6 b=0 $ 4 x 20 kohm, the LNA's base resistor in series
XRB2 RB1 RB2 GND rppd w=2e-6 l=154e-6 b=0
XRB3 RB2 RB3 GND rppd w=2e-6 l=154e-6 b=0
XRB4 RB3 BREF GND rppd w=2e-6 l=154e-6 b=0
XRE EREF GND GND rsil w=10e-6 l=10.0e-6 b=0 $ 7.9 ohm, 4 x the 1.98 ohm of the 3 nH Le at Q 15
XCVB VB GND cap_cmim w=80e-6 l=80e-6 $ 9.6 pF, with the 20 kohm keeps reference noise off the LNA bases

* replica cascode
XQRC X CASC CR GND npn13G2 Nx=1 $ one unit at 275 uA, the density of the LNA's 4-unit cascodes
XCM X BREF cap_cmim w=20e-6 l=20e-6 $ 0.6 pF Miller, with the 80 kohm an integrator near 3 MHz

* level shift from X to VB
* the shift carries a current set by CASC - 2 Vbe, so X rises with the cascode base and
* the replica keeps its Vce from 2.25 to 2.75 V. The offset is taken off before the
* mirror rather than fed into VB, because a current source into VB held the part in a
* second state with X at ground and 10 mA in the LNA.
XQFL FC X EF GND npn13G2 Nx=4 $ follower, four fingers for a lower Vbe; EF meets ES outside the cell
XRFC VDD FC GND rppd w=1e-6 l=15e-6 b=0 $ 3.9 kohm, holds the follower near 1 V Vce
XRSH ES SH GND rppd w=1e-6 l=17.6e-6 b=0 $ 4.63 kohm, as the LNA's XRTOP, 0.57 V/V of X against VDD
XQTF VDD CASC ET GND npn13G2 Nx=1 $ copies CASC one Vbe down
XRTR ET TR GND rppd w=1e-6 l=13.37e-6 b=0 $ 3.5 kohm, as the LNA's XRBOT
XQTD DT DT GND GND npn13G2 Nx=1 $ diode of the tracking mirror
XMNT DT SN GND GND sg13_hv_nmos w=18u l=2u ng=2 as=6.84p ad=3.42p ps=37.52u pd=18.76u $ 56 uA PTAT off the diode, takes 0.26 V off the shift
XQTS VB DT GND GND npn13G2 Nx=1 $ (CASC - 2 Vbe) / 3.5 kohm out of VB through XRSH

* power-down
* EN is a 1.2 V level and the cell has no 1.2 V supply, so one NMOS turns it into PD,
* which swings from GND to VDD and is high with EN low. RUN is its inverse.
* With EN low the LNA divider is open and CASC sits at VDD, which forward-biases the
* collector junction of XQRC. X is therefore taken to VDD rather than to GND, and the
* follower and tracking branches are opened in their emitter paths.
XMEN PD EN GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ thick oxide, PD sees VDD
XMPU PD GND VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ 1.2 uA at tt, 0.7 to 1.9 uA over the corners, drawn only while EN is high
XMRP RUN PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ inverter, no static current on a full-swing input
XMRN RUN PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ as XMRP
XMSE SW PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ opens the start-up pull-up, small beside XMSW
XMCU SU PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ holds SU low, so the start-up can't restart the core
XMPGU PG RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ mirror gate to VDD
XMPCU PC RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ cascode gate to VDD
XMXU X RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ holds the follower base at VDD
XMSH SH RUN VB GND sg13_hv_nmos w=20u l=0.5u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u $ follower emitter switch, 8 mV at 50 uA
XMTR TR RUN DT GND sg13_hv_nmos w=20u l=0.5u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u $ tracking switch, 19 mV at 0.11 mA, against 15 mV in the LNA's divider switch
XMVB VB PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ holds both LNA devices off
XMOMI IMIXI PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ output clamps, so no line discharges through its diode reference
XMOMQ IMIXQ PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMOLI ILOI PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMOLQ ILOQ PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMOD IDIV PD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends ptat_bias
