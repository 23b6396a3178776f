* ==============================================================================
* thr_dac.sp  Three-threshold resistor-string DAC about VZERO
* ==============================================================================

* ------------------------------------------------------------------------------
* Tap selection
* ------------------------------------------------------------------------------
* transmission gate
* The PMOS body sits on the tap side. With the body at VDD its threshold
* rises by about 0.1 V and the gate passes little near 0.6 V at ss_cold.
.subckt dac_switch A B ON OFF VDD VSS
XMN   A    ON   B    VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP   A    OFF  B    A    sg13_lv_pmos w=4u l=0.13u ng=2
.ends dac_switch

* gates
.subckt dac_inv A Y VDD VSS
XMP   Y    A    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN   Y    A    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dac_inv

.subckt dac_nand3 A B C Y VDD VSS
XMPA  Y    A    VDD  VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPB  Y    B    VDD  VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPC  Y    C    VDD  VDD  sg13_lv_pmos w=0.4u l=0.13u ng=1
XMNA  Y    A    NA   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB  NA   B    NB   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNC  NB   C    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends dac_nand3

* one line of eight, both polarities for the gates
.subckt dac_decode3 B2 B1 B0 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 N0 N1 N2 N3 N4 N5 N6 N7 VDD VSS
XI2   B2   C2   VDD  VSS  dac_inv
XI1   B1   C1   VDD  VSS  dac_inv
XI0   B0   C0   VDD  VSS  dac_inv
XG0   C2   C1   C0   N0   VDD  VSS dac_nand3
XG1   C2   C1   B0   N1   VDD  VSS dac_nand3
XG2   C2   B1   C0   N2   VDD  VSS dac_nand3
XG3   C2   B1   B0   N3   VDD  VSS dac_nand3
XG4   B2   C1   C0   N4   VDD  VSS dac_nand3
XG5   B2   C1   B0   N5   VDD  VSS dac_nand3
XG6   B2   B1   C0   N6   VDD  VSS dac_nand3
XG7   B2   B1   B0   N7   VDD  VSS dac_nand3
XY0   N0   Y0   VDD  VSS  dac_inv
XY1   N1   Y1   VDD  VSS  dac_inv
XY2   N2   Y2   VDD  VSS  dac_inv
XY3   N3   Y3   VDD  VSS  dac_inv
XY4   N4   Y4   VDD  VSS  dac_inv
XY5   N5   Y5   VDD  VSS  dac_inv
XY6   N6   Y6   VDD  VSS  dac_inv
XY7   N7   Y7   VDD  VSS  dac_inv
.ends dac_decode3

* eight taps onto one line, one switch of each group on at a time
.subckt dac_group T0 T1 T2 T3 T4 T5 T6 T7 OUT Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 N0 N1 N2 N3 N4 N5 N6 N7 VDD VSS
XS0   T0   OUT  Y0   N0   VDD  VSS dac_switch
XS1   T1   OUT  Y1   N1   VDD  VSS dac_switch
XS2   T2   OUT  Y2   N2   VDD  VSS dac_switch
XS3   T3   OUT  Y3   N3   VDD  VSS dac_switch
XS4   T4   OUT  Y4   N4   VDD  VSS dac_switch
XS5   T5   OUT  Y5   N5   VDD  VSS dac_switch
XS6   T6   OUT  Y6   N6   VDD  VSS dac_switch
XS7   T7   OUT  Y7   N7   VDD  VSS dac_switch
.ends dac_group

* one tap of 64 in two levels, so two switches lie in the path
.subckt dac_select
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ OUT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
XLOW  CODE2 CODE1 CODE0 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_decode3
XHIGH CODE5 CODE4 CODE3 H0 H1 H2 H3 H4 H5 H6 H7 HN0 HN1 HN2 HN3 HN4 HN5 HN6 HN7 VDD VSS dac_decode3
XG0   T0  T1  T2  T3  T4  T5  T6  T7  G0 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG1   T8  T9  T10 T11 T12 T13 T14 T15 G1 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG2   T16 T17 T18 T19 T20 T21 T22 T23 G2 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG3   T24 T25 T26 T27 T28 T29 T30 T31 G3 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG4   T32 T33 T34 T35 T36 T37 T38 T39 G4 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG5   T40 T41 T42 T43 T44 T45 T46 T47 G5 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG6   T48 T49 T50 T51 T52 T53 T54 T55 G6 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XG7   T56 T57 T58 T59 T60 T61 T62 T63 G7 L0 L1 L2 L3 L4 L5 L6 L7 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 VDD VSS dac_group
XTOP  G0  G1  G2  G3  G4  G5  G6  G7  OUT H0 H1 H2 H3 H4 H5 H6 H7 HN0 HN1 HN2 HN3 HN4 HN5 HN6 HN7 VDD VSS dac_group
.ends dac_select

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* five reference units in series, one string segment's drawn width
.subckt dac_units5 N0 N5 VSS
XR0   N0   N1   VSS  rppd w=0.5u l=2.5u
XR1   N1   N2   VSS  rppd w=0.5u l=2.5u
XR2   N2   N3   VSS  rppd w=0.5u l=2.5u
XR3   N3   N4   VSS  rppd w=0.5u l=2.5u
XR4   N4   N5   VSS  rppd w=0.5u l=2.5u
.ends dac_units5

* ten segments of 28 units in parallel, about 46 ohm
.subckt dac_string10 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 VSS
XR0   N0   N1   VSS  rppd w=0.5u l=2.5u m=28
XR1   N1   N2   VSS  rppd w=0.5u l=2.5u m=28
XR2   N2   N3   VSS  rppd w=0.5u l=2.5u m=28
XR3   N3   N4   VSS  rppd w=0.5u l=2.5u m=28
XR4   N4   N5   VSS  rppd w=0.5u l=2.5u m=28
XR5   N5   N6   VSS  rppd w=0.5u l=2.5u m=28
XR6   N6   N7   VSS  rppd w=0.5u l=2.5u m=28
XR7   N7   N8   VSS  rppd w=0.5u l=2.5u m=28
XR8   N8   N9   VSS  rppd w=0.5u l=2.5u m=28
XR9   N9   N10  VSS  rppd w=0.5u l=2.5u m=28
.ends dac_string10

* ==============================================================================
* DAC
* ==============================================================================
* The DAC stays biased through idle, so its thresholds are in place when EN
* rises and only follow VZERO's own wake. EN is not used inside.
.subckt thr_dac VZERO CODE_HI5 CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODE_MID5 CODE_MID4 CODE_MID3 CODE_MID2 CODE_MID1 CODE_MID0
+ CODE_LO5 CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 VTH_HI VTH_MID VTH_LO EN VDD VSS

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
* The step is 8 x 0.7 VDD x Rsegment / R1B, a ratio of rppd, so it follows
* VDD and not the sheet resistance.

* supply divider, A at 0.7 VDD
XRDV0  VDD  DV1  VSS  rppd w=0.5u l=20u                     $ ten units, 100 kohm in all
XRDV1  DV1  DV2  VSS  rppd w=0.5u l=20u
XRDV2  DV2  A    VSS  rppd w=0.5u l=20u
XRDV3  A    DV4  VSS  rppd w=0.5u l=20u
XRDV4  DV4  DV5  VSS  rppd w=0.5u l=20u
XRDV5  DV5  DV6  VSS  rppd w=0.5u l=20u
XRDV6  DV6  DV7  VSS  rppd w=0.5u l=20u
XRDV7  DV7  DV8  VSS  rppd w=0.5u l=20u
XRDV8  DV8  DV9  VSS  rppd w=0.5u l=20u
XRDV9  DV9  VSS  VSS  rppd w=0.5u l=20u

* branch
XMB    B    VG   VDD  VDD  sg13_lv_pmos w=16u l=1u ng=4       $ one eighth of the string current
XRB0   B    RB1  VSS  dac_units5                              $ R1B, 25 string units of one width
XRB1   RB1  RB2  VSS  dac_units5
XRB2   RB2  RB3  VSS  dac_units5
XRB3   RB3  RB4  VSS  dac_units5
XRB4   RB4  VSS  VSS  dac_units5
XCVG   VG   VDD  cap_cmim w=8u l=8u

* amplifier holding B at A
XRTB   VDD  VBT  VSS  rppd w=0.5u l=100u
XMTB   VBT  VBT  VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1
XMAT   TA   VBT  VSS  VSS  sg13_lv_nmos w=8u l=1u ng=2
XMAA   VG   A    TA   VSS  sg13_lv_nmos w=4u l=1u ng=2
XMAB   OB   B    TA   VSS  sg13_lv_nmos w=4u l=1u ng=2
XMAC   VG   OB   VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2
XMAD   OB   OB   VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2

* start-up, off once B passes the NMOS threshold
XMS1   VG   X    VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1
XMS2   X    VSS  VDD  VDD  sg13_lv_pmos w=0.3u l=4u ng=1       $ weak pull-up, about 1 uA
XMS3   X    B    VSS  VSS  sg13_lv_nmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* String and centre servo
* ------------------------------------------------------------------------------
* The whole string carries the one current of XMTOP, and the servo sets only
* the bottom sink, so every step is the same and the centre tap S055 sits at
* VZERO.
XMTOP  S110 VG   VDD  VDD  sg13_lv_pmos w=64u l=1u ng=16      $ 4 x XMB, about 105 uA

XST0   S000 S001 S002 S003 S004 S005 S006 S007 S008 S009 S010 VSS dac_string10
XST1   S010 S011 S012 S013 S014 S015 S016 S017 S018 S019 S020 VSS dac_string10
XST2   S020 S021 S022 S023 S024 S025 S026 S027 S028 S029 S030 VSS dac_string10
XST3   S030 S031 S032 S033 S034 S035 S036 S037 S038 S039 S040 VSS dac_string10
XST4   S040 S041 S042 S043 S044 S045 S046 S047 S048 S049 S050 VSS dac_string10
XST5   S050 S051 S052 S053 S054 S055 S056 S057 S058 S059 S060 VSS dac_string10
XST6   S060 S061 S062 S063 S064 S065 S066 S067 S068 S069 S070 VSS dac_string10
XST7   S070 S071 S072 S073 S074 S075 S076 S077 S078 S079 S080 VSS dac_string10
XST8   S080 S081 S082 S083 S084 S085 S086 S087 S088 S089 S090 VSS dac_string10
XST9   S090 S091 S092 S093 S094 S095 S096 S097 S098 S099 S100 VSS dac_string10
XST10  S100 S101 S102 S103 S104 S105 S106 S107 S108 S109 S110 VSS dac_string10

* servo pair, PMOS for a common mode near 0.46 V
XMST   ES   VG   VDD  VDD  sg13_lv_pmos w=64u l=1u ng=16      $ 4 x XMB, 52 uA a side
XMSA   GA   S055 ES   ES   sg13_lv_pmos w=80u l=0.5u ng=16    $ wide for a low gate drive at ss_cold
XMSB   GB   VZERO ES  ES   sg13_lv_pmos w=80u l=0.5u ng=16

* sink mirror
* The shift resistor puts the input device's drain at the level of S000, so
* the mirror ratio holds with the sink 0.2 V above ground. A ratio error
* would leave the pair unbalanced and the centre off VZERO.
XMDA   DA   GA   VSS  VSS  sg13_lv_nmos w=32u l=0.5u ng=8
XRSA   GA   DA   VSS  rppd w=0.5u l=6u                        $ about 0.14 V at 52 uA
XMDB   DB   GB   VSS  VSS  sg13_lv_nmos w=32u l=0.5u ng=8
XRSB   GB   DB   VSS  rppd w=0.5u l=6u
XMSK   S000 GB   VSS  VSS  sg13_lv_nmos w=76u l=0.5u ng=19    $ 2.4 x XMDB, the string's only sink

* offset integrator
* The fast loop leaves a few mV where the tail, top source and sink ratios
* drift apart over the corners. A slow loop steals a trimmed current from the
* sink mirror until S055 equals VZERO. It never sees the string off, because
* the DAC runs through idle, so it does not wind up.
XMIT   EI   VG   VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1        $ a quarter of XMB
XMIA   NI   VZERO EI  EI   sg13_lv_pmos w=8u l=1u ng=2
XMIB   CI   S055 EI   EI   sg13_lv_pmos w=8u l=1u ng=2
XMIC   NI   NI   VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1        $ long, small ratio error
XMID   CI   NI   VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
XCI    CI   VSS  cap_cmim w=36u l=36u                        $ loop ten times slower than the fast one
XMSC   GB   CI   VSS  VSS  sg13_lv_nmos w=5u l=2u ng=1        $ about 8 uA, half of its range

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
XSHI  S047 S048 S049 S050 S051 S052 S053 S054 S055 S056 S057 S058 S059 S060 S061 S062
+     S063 S064 S065 S066 S067 S068 S069 S070 S071 S072 S073 S074 S075 S076 S077 S078
+     S079 S080 S081 S082 S083 S084 S085 S086 S087 S088 S089 S090 S091 S092 S093 S094
+     S095 S096 S097 S098 S099 S100 S101 S102 S103 S104 S105 S106 S107 S108 S109 S110
+     VTH_HI CODE_HI5 CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 VDD VSS dac_select
XSMID S023 S024 S025 S026 S027 S028 S029 S030 S031 S032 S033 S034 S035 S036 S037 S038
+     S039 S040 S041 S042 S043 S044 S045 S046 S047 S048 S049 S050 S051 S052 S053 S054
+     S055 S056 S057 S058 S059 S060 S061 S062 S063 S064 S065 S066 S067 S068 S069 S070
+     S071 S072 S073 S074 S075 S076 S077 S078 S079 S080 S081 S082 S083 S084 S085 S086
+     VTH_MID CODE_MID5 CODE_MID4 CODE_MID3 CODE_MID2 CODE_MID1 CODE_MID0 VDD VSS dac_select
XSLO  S000 S001 S002 S003 S004 S005 S006 S007 S008 S009 S010 S011 S012 S013 S014 S015
+     S016 S017 S018 S019 S020 S021 S022 S023 S024 S025 S026 S027 S028 S029 S030 S031
+     S032 S033 S034 S035 S036 S037 S038 S039 S040 S041 S042 S043 S044 S045 S046 S047
+     S048 S049 S050 S051 S052 S053 S054 S055 S056 S057 S058 S059 S060 S061 S062 S063
+     VTH_LO CODE_LO5 CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 VDD VSS dac_select

* slicer kick reservoirs
* A larger reservoir cuts the kick further but slows the upper taps, which
* must follow VZERO by up to 55 mV within 20 ns of wake at ss_cold.
XCHI   VTH_HI  VSS cap_cmim w=14u l=14u                      $ about 0.3 pF
XCMID  VTH_MID VSS cap_cmim w=10u l=10u                      $ about 0.15 pF, MID's divider adds its own
XCLO   VTH_LO  VSS cap_cmim w=14u l=14u

.ends thr_dac
