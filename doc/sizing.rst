.. Written by hamcap/sizing.py. Change the script and run `make sizing` rather than editing this file.

Switch sizing
=============

The switch targets start from the settling bound f = 1/(20 Ron Cs) of Zheng et al.,
"An area-saving and high power efficiency charge pump built in a TFT-LCD driver IC",
section 4.1, which gives 50 ohm at 5 MHz with a 200 pF flying capacitor.
Every number below was simulated with ngspice on the PDK's PSP models at these corners:

- tt: mos_tt, 27 C, VIN 1 V, VDD 1.2 V
- ss_cold: mos_ss, -40 C, VIN 0.95 V, VDD 1.08 V
- ff_hot: mos_ff, 85 C, VIN 1.05 V, VDD 1.32 V

Ron per width
-------------

Each switch is simulated at its closed operating point with 50 mV across it
on a 10 um device with 2 fingers.
The gate is driven through an rppd resistor from the source level (open) to the closed level,
and the gate charge is the integral of the current into the gate pin.
Note that the open level is taken as Vgs = 0, so the gate charge and the drive voltage
below use the closed Vgs as the whole swing.
RonW is in ohm*um.

==========  ============  ======  ==========  ===============  =======  ============  ===========  ==============
switch      device        nodes   Vgs tt (V)  Vgs ss_cold (V)  RonW tt  RonW ss_cold  RonW ff_hot  QgW tt (fC/um)
==========  ============  ======  ==========  ===============  =======  ============  ===========  ==============
S1          hv_nmos L0.6  a1-VIN  1.550       1.450            5790     6365          5533         2.89
S2          hv_pmos L0.5  a2-VIN  -1.500      -1.373           13161    16051         11390        2.64
S3          hv_pmos L0.5  b1-VSS  -1.500      -1.373           13161    16051         11390        2.64
S4          hv_pmos L0.5  b2-VSS  -1.500      -1.373           13161    16051         11390        2.64
S5          hv_pmos L0.5  b2-VIN  -1.500      -1.373           13161    16051         11390        2.64
S6 step-up  hv_pmos L0.5  a2-b1   -1.500      -1.373           13161    16051         11390        2.64
S6 inverse  hv_pmos L0.5  a2-b1   -1.600      -1.520           21789    28490         18229        2.24
S7          hv_pmos L0.5  a1-VGH  -2.550      -2.400           7182     7899          6601         5.19
S8          hv_nmos L0.6  a1-VSS  2.000       1.830            2898     2632          3056         4.78
S9          hv_pmos L0.5  b2-VGL  -1.500      -1.600           53089    45635         60241        1.64
==========  ============  ======  ==========  ===============  =======  ============  ===========  ==============

Widths
------

The width is the smallest whole micrometre that meets the target at ss_cold.
S6 inverse uses the S6 step-up width and is reported only.
Ron is in ohm.

Note that S8 and S9 miss the target at tt or ff_hot although they meet it at ss_cold.
With a large gate overdrive the higher mobility at -40 C outweighs the slow threshold,
so ss_cold is not the worst case there.

The balance width minimises I_rms^2 Ron(W) + Qg(W) V f (Zheng et al., section 5), with V the
closed gate swing and tt values, so W = I_rms sqrt(RonW / (QgW V f)).
We take every switch current as a flat pulse over 50% of its period, so
I_rms = I_avg/sqrt(0.5), with I_avg = 200 uA for the
transfer switches S7 and S9 (the same load assumed on VGL as on VGH) and
600 uA for the other switches.

==========  ============  ============  ======  ======  ===========  ==========  ==========  =======  ==============
switch      device        target (ohm)  W (um)  Ron tt  Ron ss_cold  Ron ff_hot  Qg tt (pC)  f (MHz)  W balance (um)
==========  ============  ============  ======  ======  ===========  ==========  ==========  =======  ==============
S1          hv_nmos L0.6  25            255     22.7    25.0         21.7        0.736       10       305
S2          hv_pmos L0.5  25            643     20.5    25.0         17.7        1.700       10       489
S3          hv_pmos L0.5  25            643     20.5    25.0         17.7        1.700       10       489
S4          hv_pmos L0.5  25            643     20.5    25.0         17.7        1.700       10       489
S5          hv_pmos L0.5  50            322     40.9    49.8         35.4        0.851       5        691
S6 step-up  hv_pmos L0.5  50            322     40.9    49.8         35.4        0.851       10       489
S6 inverse  hv_pmos L0.5  report        322     67.7    88.5         56.6        0.721       10       662
S7          hv_pmos L0.5  50            158     45.5    50.0         41.8        0.819       5        93
S8          hv_nmos L0.6  50            53      54.7    49.7         57.7        0.253       5        209
S9          hv_pmos L0.5  200           229     231.8   199.3        263.1       0.376       5        588
==========  ============  ============  ======  ======  ===========  ==========  ==========  =======  ==============

gm/ID
-----

The level shifters are sized from gm/ID sweeps with the source and bulk tied and
abs(Vds) = VDD/2. Cgg includes the overlap capacitance.
The full tables are written to build/sizing/gmid_<device>_<corner>.csv.

=======  ======  ===========  ==============  ===============  ====================  ==================
device   L (um)  gm/ID (1/V)  abs Vgs tt (V)  ID/W tt (uA/um)  ID/W ss_cold (uA/um)  gm/Cgg tt (Grad/s)
=======  ======  ===========  ==============  ===============  ====================  ==================
lv_nmos  0.13    15           0.480           6.13             8.74                  71.3
lv_nmos  0.13    10           0.590           23.4             28.6                  165
lv_nmos  0.13    5            0.819           120              125                   386
lv_nmos  0.5     15           0.343           3.31             5.42                  14.6
lv_nmos  0.5     10           0.434           10.1             14.9                  25
lv_nmos  0.5     5            0.655           47.4             60.9                  51.4
lv_pmos  0.13    15           0.485           3.5              4.93                  42.8
lv_pmos  0.13    10           0.574           10.3             12.5                  79.9
lv_pmos  0.13    5            0.786           45.9             49.1                  168
lv_pmos  0.5     15           0.448           0.928            1.36                  3.6
lv_pmos  0.5     10           0.533           2.62             3.46                  6.06
lv_pmos  0.5     5            0.745           11.5             14.2                  12.2
hv_nmos  0.6     15           0.714           1.07             1.57                  7.89
hv_nmos  0.6     10           0.805           3.14             4.26                  14.5
hv_nmos  0.6     5            1.031           15.2             19.5                  31.8
hv_pmos  0.5     15           0.667           0.297            0.433                 2.76
hv_pmos  0.5     10           0.765           0.949            1.17                  5.39
hv_pmos  0.5     5            0.994           4.67             5.44                  12.3
=======  ======  ===========  ==============  ===============  ====================  ==================
