[IBIS Ver] 5.0
[File Name] small.ibs
[File Rev] 1.0
[Component] small
[Manufacturer] tests
[Package]
R_pkg 0 0 0
L_pkg 0 0 0
C_pkg 0 0 0
[Pin] signal_name model_name
tx tx txdrv
vss vss GND
[Model] txdrv
Model_type Output
C_comp 1.0e-18 1.0e-18 1.0e-18
[Voltage Range] 0.7000 0.6650 0.7350
[Pulldown]
-0.70 -1.750000e-02 -1.166667e-02 -2.333333e-02
-0.60 -1.500000e-02 -1.000000e-02 -2.000000e-02
-0.50 -1.250000e-02 -8.333333e-03 -1.666667e-02
-0.40 -1.000000e-02 -6.666667e-03 -1.333333e-02
-0.30 -7.500000e-03 -5.000000e-03 -1.000000e-02
-0.20 -5.000000e-03 -3.333333e-03 -6.666667e-03
-0.10 -2.500000e-03 -1.666667e-03 -3.333333e-03
0.00 0.000000e+00 0.000000e+00 0.000000e+00
0.10 2.500000e-03 1.666667e-03 3.333333e-03
0.20 5.000000e-03 3.333333e-03 6.666667e-03
0.30 7.500000e-03 5.000000e-03 1.000000e-02
0.40 1.000000e-02 6.666667e-03 1.333333e-02
0.50 1.250000e-02 8.333333e-03 1.666667e-02
0.60 1.500000e-02 1.000000e-02 2.000000e-02
0.70 1.750000e-02 1.166667e-02 2.333333e-02
0.80 2.000000e-02 1.333333e-02 2.666667e-02
0.90 2.250000e-02 1.500000e-02 3.000000e-02
1.00 2.500000e-02 1.666667e-02 3.333333e-02
1.10 2.750000e-02 1.833333e-02 3.666667e-02
1.20 3.000000e-02 2.000000e-02 4.000000e-02
1.30 3.250000e-02 2.166667e-02 4.333333e-02
1.40 3.500000e-02 2.333333e-02 4.666667e-02
[Pullup]
-0.70 1.750000e-02 1.166667e-02 2.333333e-02
-0.60 1.500000e-02 1.000000e-02 2.000000e-02
-0.50 1.250000e-02 8.333333e-03 1.666667e-02
-0.40 1.000000e-02 6.666667e-03 1.333333e-02
-0.30 7.500000e-03 5.000000e-03 1.000000e-02
-0.20 5.000000e-03 3.333333e-03 6.666667e-03
-0.10 2.500000e-03 1.666667e-03 3.333333e-03
0.00 -0.000000e+00 -0.000000e+00 -0.000000e+00
0.10 -2.500000e-03 -1.666667e-03 -3.333333e-03
0.20 -5.000000e-03 -3.333333e-03 -6.666667e-03
0.30 -7.500000e-03 -5.000000e-03 -1.000000e-02
0.40 -1.000000e-02 -6.666667e-03 -1.333333e-02
0.50 -1.250000e-02 -8.333333e-03 -1.666667e-02
0.60 -1.500000e-02 -1.000000e-02 -2.000000e-02
0.70 -1.750000e-02 -1.166667e-02 -2.333333e-02
0.80 -2.000000e-02 -1.333333e-02 -2.666667e-02
0.90 -2.250000e-02 -1.500000e-02 -3.000000e-02
1.00 -2.500000e-02 -1.666667e-02 -3.333333e-02
1.10 -2.750000e-02 -1.833333e-02 -3.666667e-02
1.20 -3.000000e-02 -2.000000e-02 -4.000000e-02
1.30 -3.250000e-02 -2.166667e-02 -4.333333e-02
1.40 -3.500000e-02 -2.333333e-02 -4.666667e-02
[Ramp]
dV/dt_r 0.2/5p 0.2/6p 0.2/4p
dV/dt_f 0.2/5p 0.2/6p 0.2/4p
[Rising Waveform]
R_fixture = 50.0
V_fixture = 0.0
0p 0.000000e+00 0.000000e+00 0.000000e+00
1p 0.000000e+00 0.000000e+00 0.000000e+00
2p 0.000000e+00 0.000000e+00 0.000000e+00
3p 0.000000e+00 0.000000e+00 0.000000e+00
4p 0.000000e+00 0.000000e+00 0.000000e+00
5p 0.000000e+00 0.000000e+00 0.000000e+00
6p 0.000000e+00 0.000000e+00 0.000000e+00
7p 0.000000e+00 0.000000e+00 0.000000e+00
8p 0.000000e+00 0.000000e+00 0.000000e+00
9p 0.000000e+00 0.000000e+00 0.000000e+00
10p 0.000000e+00 0.000000e+00 0.000000e+00
11p 0.000000e+00 0.000000e+00 0.000000e+00
12p 0.000000e+00 0.000000e+00 0.000000e+00
13p 0.000000e+00 0.000000e+00 0.000000e+00
14p 0.000000e+00 0.000000e+00 0.000000e+00
15p 0.000000e+00 0.000000e+00 0.000000e+00
16p 0.000000e+00 0.000000e+00 0.000000e+00
17p 0.000000e+00 0.000000e+00 0.000000e+00
18p 0.000000e+00 0.000000e+00 0.000000e+00
19p 0.000000e+00 0.000000e+00 0.000000e+00
20p 0.000000e+00 0.000000e+00 0.000000e+00
21p 0.000000e+00 0.000000e+00 0.000000e+00
22p 0.000000e+00 0.000000e+00 0.000000e+00
23p 0.000000e+00 0.000000e+00 0.000000e+00
24p 0.000000e+00 0.000000e+00 0.000000e+00
25p 0.000000e+00 0.000000e+00 0.000000e+00
26p 0.000000e+00 0.000000e+00 0.000000e+00
27p 0.000000e+00 0.000000e+00 0.000000e+00
28p 0.000000e+00 0.000000e+00 0.000000e+00
29p 3.888889e-02 3.022727e-02 4.593750e-02
30p 7.777778e-02 6.045455e-02 9.187500e-02
31p 1.166667e-01 9.068182e-02 1.378125e-01
32p 1.555556e-01 1.209091e-01 1.837500e-01
33p 1.944444e-01 1.511364e-01 2.296875e-01
34p 2.333333e-01 1.813636e-01 2.756250e-01
35p 2.722222e-01 2.115909e-01 3.215625e-01
36p 3.111111e-01 2.418182e-01 3.675000e-01
37p 3.500000e-01 2.720455e-01 4.134375e-01
38p 3.888889e-01 3.022727e-01 4.593750e-01
39p 3.888889e-01 3.022727e-01 4.593750e-01
40p 3.888889e-01 3.022727e-01 4.593750e-01
41p 3.888889e-01 3.022727e-01 4.593750e-01
42p 3.888889e-01 3.022727e-01 4.593750e-01
43p 3.888889e-01 3.022727e-01 4.593750e-01
44p 3.888889e-01 3.022727e-01 4.593750e-01
45p 3.888889e-01 3.022727e-01 4.593750e-01
46p 3.888889e-01 3.022727e-01 4.593750e-01
47p 3.888889e-01 3.022727e-01 4.593750e-01
48p 3.888889e-01 3.022727e-01 4.593750e-01
49p 3.888889e-01 3.022727e-01 4.593750e-01
50p 3.888889e-01 3.022727e-01 4.593750e-01
51p 3.888889e-01 3.022727e-01 4.593750e-01
52p 3.888889e-01 3.022727e-01 4.593750e-01
53p 3.888889e-01 3.022727e-01 4.593750e-01
54p 3.888889e-01 3.022727e-01 4.593750e-01
55p 3.888889e-01 3.022727e-01 4.593750e-01
56p 3.888889e-01 3.022727e-01 4.593750e-01
57p 3.888889e-01 3.022727e-01 4.593750e-01
58p 3.888889e-01 3.022727e-01 4.593750e-01
59p 3.888889e-01 3.022727e-01 4.593750e-01
60p 3.888889e-01 3.022727e-01 4.593750e-01
61p 3.888889e-01 3.022727e-01 4.593750e-01
62p 3.888889e-01 3.022727e-01 4.593750e-01
63p 3.888889e-01 3.022727e-01 4.593750e-01
64p 3.888889e-01 3.022727e-01 4.593750e-01
65p 3.888889e-01 3.022727e-01 4.593750e-01
66p 3.888889e-01 3.022727e-01 4.593750e-01
67p 3.888889e-01 3.022727e-01 4.593750e-01
68p 3.888889e-01 3.022727e-01 4.593750e-01
69p 3.888889e-01 3.022727e-01 4.593750e-01
70p 3.888889e-01 3.022727e-01 4.593750e-01
71p 3.888889e-01 3.022727e-01 4.593750e-01
72p 3.888889e-01 3.022727e-01 4.593750e-01
73p 3.888889e-01 3.022727e-01 4.593750e-01
74p 3.888889e-01 3.022727e-01 4.593750e-01
75p 3.888889e-01 3.022727e-01 4.593750e-01
76p 3.888889e-01 3.022727e-01 4.593750e-01
77p 3.888889e-01 3.022727e-01 4.593750e-01
78p 3.888889e-01 3.022727e-01 4.593750e-01
79p 3.888889e-01 3.022727e-01 4.593750e-01
80p 3.888889e-01 3.022727e-01 4.593750e-01
81p 3.888889e-01 3.022727e-01 4.593750e-01
82p 3.888889e-01 3.022727e-01 4.593750e-01
83p 3.888889e-01 3.022727e-01 4.593750e-01
84p 3.888889e-01 3.022727e-01 4.593750e-01
85p 3.888889e-01 3.022727e-01 4.593750e-01
86p 3.888889e-01 3.022727e-01 4.593750e-01
87p 3.888889e-01 3.022727e-01 4.593750e-01
88p 3.888889e-01 3.022727e-01 4.593750e-01
89p 3.888889e-01 3.022727e-01 4.593750e-01
90p 3.888889e-01 3.022727e-01 4.593750e-01
91p 3.888889e-01 3.022727e-01 4.593750e-01
92p 3.888889e-01 3.022727e-01 4.593750e-01
93p 3.888889e-01 3.022727e-01 4.593750e-01
94p 3.888889e-01 3.022727e-01 4.593750e-01
95p 3.888889e-01 3.022727e-01 4.593750e-01
96p 3.888889e-01 3.022727e-01 4.593750e-01
97p 3.888889e-01 3.022727e-01 4.593750e-01
98p 3.888889e-01 3.022727e-01 4.593750e-01
99p 3.888889e-01 3.022727e-01 4.593750e-01
100p 3.888889e-01 3.022727e-01 4.593750e-01
[Rising Waveform]
R_fixture = 50.0
V_fixture = 0.7
V_fixture_min = 0.665
V_fixture_max = 0.735
0p 3.111111e-01 3.627273e-01 2.756250e-01
1p 3.111111e-01 3.627273e-01 2.756250e-01
2p 3.111111e-01 3.627273e-01 2.756250e-01
3p 3.111111e-01 3.627273e-01 2.756250e-01
4p 3.111111e-01 3.627273e-01 2.756250e-01
5p 3.111111e-01 3.627273e-01 2.756250e-01
6p 3.111111e-01 3.627273e-01 2.756250e-01
7p 3.111111e-01 3.627273e-01 2.756250e-01
8p 3.111111e-01 3.627273e-01 2.756250e-01
9p 3.111111e-01 3.627273e-01 2.756250e-01
10p 3.111111e-01 3.627273e-01 2.756250e-01
11p 3.111111e-01 3.627273e-01 2.756250e-01
12p 3.111111e-01 3.627273e-01 2.756250e-01
13p 3.111111e-01 3.627273e-01 2.756250e-01
14p 3.111111e-01 3.627273e-01 2.756250e-01
15p 3.111111e-01 3.627273e-01 2.756250e-01
16p 3.111111e-01 3.627273e-01 2.756250e-01
17p 3.111111e-01 3.627273e-01 2.756250e-01
18p 3.111111e-01 3.627273e-01 2.756250e-01
19p 3.111111e-01 3.627273e-01 2.756250e-01
20p 3.111111e-01 3.627273e-01 2.756250e-01
21p 3.111111e-01 3.627273e-01 2.756250e-01
22p 3.111111e-01 3.627273e-01 2.756250e-01
23p 3.111111e-01 3.627273e-01 2.756250e-01
24p 3.111111e-01 3.627273e-01 2.756250e-01
25p 3.111111e-01 3.627273e-01 2.756250e-01
26p 3.111111e-01 3.627273e-01 2.756250e-01
27p 3.111111e-01 3.627273e-01 2.756250e-01
28p 3.111111e-01 3.627273e-01 2.756250e-01
29p 3.500000e-01 3.929545e-01 3.215625e-01
30p 3.888889e-01 4.231818e-01 3.675000e-01
31p 4.277778e-01 4.534091e-01 4.134375e-01
32p 4.666667e-01 4.836364e-01 4.593750e-01
33p 5.055556e-01 5.138636e-01 5.053125e-01
34p 5.444444e-01 5.440909e-01 5.512500e-01
35p 5.833333e-01 5.743182e-01 5.971875e-01
36p 6.222222e-01 6.045455e-01 6.431250e-01
37p 6.611111e-01 6.347727e-01 6.890625e-01
38p 7.000000e-01 6.650000e-01 7.350000e-01
39p 7.000000e-01 6.650000e-01 7.350000e-01
40p 7.000000e-01 6.650000e-01 7.350000e-01
41p 7.000000e-01 6.650000e-01 7.350000e-01
42p 7.000000e-01 6.650000e-01 7.350000e-01
43p 7.000000e-01 6.650000e-01 7.350000e-01
44p 7.000000e-01 6.650000e-01 7.350000e-01
45p 7.000000e-01 6.650000e-01 7.350000e-01
46p 7.000000e-01 6.650000e-01 7.350000e-01
47p 7.000000e-01 6.650000e-01 7.350000e-01
48p 7.000000e-01 6.650000e-01 7.350000e-01
49p 7.000000e-01 6.650000e-01 7.350000e-01
50p 7.000000e-01 6.650000e-01 7.350000e-01
51p 7.000000e-01 6.650000e-01 7.350000e-01
52p 7.000000e-01 6.650000e-01 7.350000e-01
53p 7.000000e-01 6.650000e-01 7.350000e-01
54p 7.000000e-01 6.650000e-01 7.350000e-01
55p 7.000000e-01 6.650000e-01 7.350000e-01
56p 7.000000e-01 6.650000e-01 7.350000e-01
57p 7.000000e-01 6.650000e-01 7.350000e-01
58p 7.000000e-01 6.650000e-01 7.350000e-01
59p 7.000000e-01 6.650000e-01 7.350000e-01
60p 7.000000e-01 6.650000e-01 7.350000e-01
61p 7.000000e-01 6.650000e-01 7.350000e-01
62p 7.000000e-01 6.650000e-01 7.350000e-01
63p 7.000000e-01 6.650000e-01 7.350000e-01
64p 7.000000e-01 6.650000e-01 7.350000e-01
65p 7.000000e-01 6.650000e-01 7.350000e-01
66p 7.000000e-01 6.650000e-01 7.350000e-01
67p 7.000000e-01 6.650000e-01 7.350000e-01
68p 7.000000e-01 6.650000e-01 7.350000e-01
69p 7.000000e-01 6.650000e-01 7.350000e-01
70p 7.000000e-01 6.650000e-01 7.350000e-01
71p 7.000000e-01 6.650000e-01 7.350000e-01
72p 7.000000e-01 6.650000e-01 7.350000e-01
73p 7.000000e-01 6.650000e-01 7.350000e-01
74p 7.000000e-01 6.650000e-01 7.350000e-01
75p 7.000000e-01 6.650000e-01 7.350000e-01
76p 7.000000e-01 6.650000e-01 7.350000e-01
77p 7.000000e-01 6.650000e-01 7.350000e-01
78p 7.000000e-01 6.650000e-01 7.350000e-01
79p 7.000000e-01 6.650000e-01 7.350000e-01
80p 7.000000e-01 6.650000e-01 7.350000e-01
81p 7.000000e-01 6.650000e-01 7.350000e-01
82p 7.000000e-01 6.650000e-01 7.350000e-01
83p 7.000000e-01 6.650000e-01 7.350000e-01
84p 7.000000e-01 6.650000e-01 7.350000e-01
85p 7.000000e-01 6.650000e-01 7.350000e-01
86p 7.000000e-01 6.650000e-01 7.350000e-01
87p 7.000000e-01 6.650000e-01 7.350000e-01
88p 7.000000e-01 6.650000e-01 7.350000e-01
89p 7.000000e-01 6.650000e-01 7.350000e-01
90p 7.000000e-01 6.650000e-01 7.350000e-01
91p 7.000000e-01 6.650000e-01 7.350000e-01
92p 7.000000e-01 6.650000e-01 7.350000e-01
93p 7.000000e-01 6.650000e-01 7.350000e-01
94p 7.000000e-01 6.650000e-01 7.350000e-01
95p 7.000000e-01 6.650000e-01 7.350000e-01
96p 7.000000e-01 6.650000e-01 7.350000e-01
97p 7.000000e-01 6.650000e-01 7.350000e-01
98p 7.000000e-01 6.650000e-01 7.350000e-01
99p 7.000000e-01 6.650000e-01 7.350000e-01
100p 7.000000e-01 6.650000e-01 7.350000e-01
[Falling Waveform]
R_fixture = 50.0
V_fixture = 0.0
0p 3.888889e-01 3.022727e-01 4.593750e-01
1p 3.888889e-01 3.022727e-01 4.593750e-01
2p 3.888889e-01 3.022727e-01 4.593750e-01
3p 3.888889e-01 3.022727e-01 4.593750e-01
4p 3.888889e-01 3.022727e-01 4.593750e-01
5p 3.888889e-01 3.022727e-01 4.593750e-01
6p 3.888889e-01 3.022727e-01 4.593750e-01
7p 3.888889e-01 3.022727e-01 4.593750e-01
8p 3.888889e-01 3.022727e-01 4.593750e-01
9p 3.888889e-01 3.022727e-01 4.593750e-01
10p 3.888889e-01 3.022727e-01 4.593750e-01
11p 3.888889e-01 3.022727e-01 4.593750e-01
12p 3.888889e-01 3.022727e-01 4.593750e-01
13p 3.888889e-01 3.022727e-01 4.593750e-01
14p 3.888889e-01 3.022727e-01 4.593750e-01
15p 3.888889e-01 3.022727e-01 4.593750e-01
16p 3.888889e-01 3.022727e-01 4.593750e-01
17p 3.888889e-01 3.022727e-01 4.593750e-01
18p 3.888889e-01 3.022727e-01 4.593750e-01
19p 3.888889e-01 3.022727e-01 4.593750e-01
20p 3.888889e-01 3.022727e-01 4.593750e-01
21p 3.500000e-01 2.720455e-01 4.134375e-01
22p 3.111111e-01 2.418182e-01 3.675000e-01
23p 2.722222e-01 2.115909e-01 3.215625e-01
24p 2.333333e-01 1.813636e-01 2.756250e-01
25p 1.944444e-01 1.511364e-01 2.296875e-01
26p 1.555556e-01 1.209091e-01 1.837500e-01
27p 1.166667e-01 9.068182e-02 1.378125e-01
28p 7.777778e-02 6.045455e-02 9.187500e-02
29p 3.888889e-02 3.022727e-02 4.593750e-02
30p 0.000000e+00 0.000000e+00 0.000000e+00
31p 0.000000e+00 0.000000e+00 0.000000e+00
32p 0.000000e+00 0.000000e+00 0.000000e+00
33p 0.000000e+00 0.000000e+00 0.000000e+00
34p 0.000000e+00 0.000000e+00 0.000000e+00
35p 0.000000e+00 0.000000e+00 0.000000e+00
36p 0.000000e+00 0.000000e+00 0.000000e+00
37p 0.000000e+00 0.000000e+00 0.000000e+00
38p 0.000000e+00 0.000000e+00 0.000000e+00
39p 0.000000e+00 0.000000e+00 0.000000e+00
40p 0.000000e+00 0.000000e+00 0.000000e+00
41p 0.000000e+00 0.000000e+00 0.000000e+00
42p 0.000000e+00 0.000000e+00 0.000000e+00
43p 0.000000e+00 0.000000e+00 0.000000e+00
44p 0.000000e+00 0.000000e+00 0.000000e+00
45p 0.000000e+00 0.000000e+00 0.000000e+00
46p 0.000000e+00 0.000000e+00 0.000000e+00
47p 0.000000e+00 0.000000e+00 0.000000e+00
48p 0.000000e+00 0.000000e+00 0.000000e+00
49p 0.000000e+00 0.000000e+00 0.000000e+00
50p 0.000000e+00 0.000000e+00 0.000000e+00
51p 0.000000e+00 0.000000e+00 0.000000e+00
52p 0.000000e+00 0.000000e+00 0.000000e+00
53p 0.000000e+00 0.000000e+00 0.000000e+00
54p 0.000000e+00 0.000000e+00 0.000000e+00
55p 0.000000e+00 0.000000e+00 0.000000e+00
56p 0.000000e+00 0.000000e+00 0.000000e+00
57p 0.000000e+00 0.000000e+00 0.000000e+00
58p 0.000000e+00 0.000000e+00 0.000000e+00
59p 0.000000e+00 0.000000e+00 0.000000e+00
60p 0.000000e+00 0.000000e+00 0.000000e+00
61p 0.000000e+00 0.000000e+00 0.000000e+00
62p 0.000000e+00 0.000000e+00 0.000000e+00
63p 0.000000e+00 0.000000e+00 0.000000e+00
64p 0.000000e+00 0.000000e+00 0.000000e+00
65p 0.000000e+00 0.000000e+00 0.000000e+00
66p 0.000000e+00 0.000000e+00 0.000000e+00
67p 0.000000e+00 0.000000e+00 0.000000e+00
68p 0.000000e+00 0.000000e+00 0.000000e+00
69p 0.000000e+00 0.000000e+00 0.000000e+00
70p 0.000000e+00 0.000000e+00 0.000000e+00
71p 0.000000e+00 0.000000e+00 0.000000e+00
72p 0.000000e+00 0.000000e+00 0.000000e+00
73p 0.000000e+00 0.000000e+00 0.000000e+00
74p 0.000000e+00 0.000000e+00 0.000000e+00
75p 0.000000e+00 0.000000e+00 0.000000e+00
76p 0.000000e+00 0.000000e+00 0.000000e+00
77p 0.000000e+00 0.000000e+00 0.000000e+00
78p 0.000000e+00 0.000000e+00 0.000000e+00
79p 0.000000e+00 0.000000e+00 0.000000e+00
80p 0.000000e+00 0.000000e+00 0.000000e+00
81p 0.000000e+00 0.000000e+00 0.000000e+00
82p 0.000000e+00 0.000000e+00 0.000000e+00
83p 0.000000e+00 0.000000e+00 0.000000e+00
84p 0.000000e+00 0.000000e+00 0.000000e+00
85p 0.000000e+00 0.000000e+00 0.000000e+00
86p 0.000000e+00 0.000000e+00 0.000000e+00
87p 0.000000e+00 0.000000e+00 0.000000e+00
88p 0.000000e+00 0.000000e+00 0.000000e+00
89p 0.000000e+00 0.000000e+00 0.000000e+00
90p 0.000000e+00 0.000000e+00 0.000000e+00
91p 0.000000e+00 0.000000e+00 0.000000e+00
92p 0.000000e+00 0.000000e+00 0.000000e+00
93p 0.000000e+00 0.000000e+00 0.000000e+00
94p 0.000000e+00 0.000000e+00 0.000000e+00
95p 0.000000e+00 0.000000e+00 0.000000e+00
96p 0.000000e+00 0.000000e+00 0.000000e+00
97p 0.000000e+00 0.000000e+00 0.000000e+00
98p 0.000000e+00 0.000000e+00 0.000000e+00
99p 0.000000e+00 0.000000e+00 0.000000e+00
100p 0.000000e+00 0.000000e+00 0.000000e+00
[Falling Waveform]
R_fixture = 50.0
V_fixture = 0.7
V_fixture_min = 0.665
V_fixture_max = 0.735
0p 7.000000e-01 6.650000e-01 7.350000e-01
1p 7.000000e-01 6.650000e-01 7.350000e-01
2p 7.000000e-01 6.650000e-01 7.350000e-01
3p 7.000000e-01 6.650000e-01 7.350000e-01
4p 7.000000e-01 6.650000e-01 7.350000e-01
5p 7.000000e-01 6.650000e-01 7.350000e-01
6p 7.000000e-01 6.650000e-01 7.350000e-01
7p 7.000000e-01 6.650000e-01 7.350000e-01
8p 7.000000e-01 6.650000e-01 7.350000e-01
9p 7.000000e-01 6.650000e-01 7.350000e-01
10p 7.000000e-01 6.650000e-01 7.350000e-01
11p 7.000000e-01 6.650000e-01 7.350000e-01
12p 7.000000e-01 6.650000e-01 7.350000e-01
13p 7.000000e-01 6.650000e-01 7.350000e-01
14p 7.000000e-01 6.650000e-01 7.350000e-01
15p 7.000000e-01 6.650000e-01 7.350000e-01
16p 7.000000e-01 6.650000e-01 7.350000e-01
17p 7.000000e-01 6.650000e-01 7.350000e-01
18p 7.000000e-01 6.650000e-01 7.350000e-01
19p 7.000000e-01 6.650000e-01 7.350000e-01
20p 7.000000e-01 6.650000e-01 7.350000e-01
21p 6.611111e-01 6.347727e-01 6.890625e-01
22p 6.222222e-01 6.045455e-01 6.431250e-01
23p 5.833333e-01 5.743182e-01 5.971875e-01
24p 5.444444e-01 5.440909e-01 5.512500e-01
25p 5.055556e-01 5.138636e-01 5.053125e-01
26p 4.666667e-01 4.836364e-01 4.593750e-01
27p 4.277778e-01 4.534091e-01 4.134375e-01
28p 3.888889e-01 4.231818e-01 3.675000e-01
29p 3.500000e-01 3.929545e-01 3.215625e-01
30p 3.111111e-01 3.627273e-01 2.756250e-01
31p 3.111111e-01 3.627273e-01 2.756250e-01
32p 3.111111e-01 3.627273e-01 2.756250e-01
33p 3.111111e-01 3.627273e-01 2.756250e-01
34p 3.111111e-01 3.627273e-01 2.756250e-01
35p 3.111111e-01 3.627273e-01 2.756250e-01
36p 3.111111e-01 3.627273e-01 2.756250e-01
37p 3.111111e-01 3.627273e-01 2.756250e-01
38p 3.111111e-01 3.627273e-01 2.756250e-01
39p 3.111111e-01 3.627273e-01 2.756250e-01
40p 3.111111e-01 3.627273e-01 2.756250e-01
41p 3.111111e-01 3.627273e-01 2.756250e-01
42p 3.111111e-01 3.627273e-01 2.756250e-01
43p 3.111111e-01 3.627273e-01 2.756250e-01
44p 3.111111e-01 3.627273e-01 2.756250e-01
45p 3.111111e-01 3.627273e-01 2.756250e-01
46p 3.111111e-01 3.627273e-01 2.756250e-01
47p 3.111111e-01 3.627273e-01 2.756250e-01
48p 3.111111e-01 3.627273e-01 2.756250e-01
49p 3.111111e-01 3.627273e-01 2.756250e-01
50p 3.111111e-01 3.627273e-01 2.756250e-01
51p 3.111111e-01 3.627273e-01 2.756250e-01
52p 3.111111e-01 3.627273e-01 2.756250e-01
53p 3.111111e-01 3.627273e-01 2.756250e-01
54p 3.111111e-01 3.627273e-01 2.756250e-01
55p 3.111111e-01 3.627273e-01 2.756250e-01
56p 3.111111e-01 3.627273e-01 2.756250e-01
57p 3.111111e-01 3.627273e-01 2.756250e-01
58p 3.111111e-01 3.627273e-01 2.756250e-01
59p 3.111111e-01 3.627273e-01 2.756250e-01
60p 3.111111e-01 3.627273e-01 2.756250e-01
61p 3.111111e-01 3.627273e-01 2.756250e-01
62p 3.111111e-01 3.627273e-01 2.756250e-01
63p 3.111111e-01 3.627273e-01 2.756250e-01
64p 3.111111e-01 3.627273e-01 2.756250e-01
65p 3.111111e-01 3.627273e-01 2.756250e-01
66p 3.111111e-01 3.627273e-01 2.756250e-01
67p 3.111111e-01 3.627273e-01 2.756250e-01
68p 3.111111e-01 3.627273e-01 2.756250e-01
69p 3.111111e-01 3.627273e-01 2.756250e-01
70p 3.111111e-01 3.627273e-01 2.756250e-01
71p 3.111111e-01 3.627273e-01 2.756250e-01
72p 3.111111e-01 3.627273e-01 2.756250e-01
73p 3.111111e-01 3.627273e-01 2.756250e-01
74p 3.111111e-01 3.627273e-01 2.756250e-01
75p 3.111111e-01 3.627273e-01 2.756250e-01
76p 3.111111e-01 3.627273e-01 2.756250e-01
77p 3.111111e-01 3.627273e-01 2.756250e-01
78p 3.111111e-01 3.627273e-01 2.756250e-01
79p 3.111111e-01 3.627273e-01 2.756250e-01
80p 3.111111e-01 3.627273e-01 2.756250e-01
81p 3.111111e-01 3.627273e-01 2.756250e-01
82p 3.111111e-01 3.627273e-01 2.756250e-01
83p 3.111111e-01 3.627273e-01 2.756250e-01
84p 3.111111e-01 3.627273e-01 2.756250e-01
85p 3.111111e-01 3.627273e-01 2.756250e-01
86p 3.111111e-01 3.627273e-01 2.756250e-01
87p 3.111111e-01 3.627273e-01 2.756250e-01
88p 3.111111e-01 3.627273e-01 2.756250e-01
89p 3.111111e-01 3.627273e-01 2.756250e-01
90p 3.111111e-01 3.627273e-01 2.756250e-01
91p 3.111111e-01 3.627273e-01 2.756250e-01
92p 3.111111e-01 3.627273e-01 2.756250e-01
93p 3.111111e-01 3.627273e-01 2.756250e-01
94p 3.111111e-01 3.627273e-01 2.756250e-01
95p 3.111111e-01 3.627273e-01 2.756250e-01
96p 3.111111e-01 3.627273e-01 2.756250e-01
97p 3.111111e-01 3.627273e-01 2.756250e-01
98p 3.111111e-01 3.627273e-01 2.756250e-01
99p 3.111111e-01 3.627273e-01 2.756250e-01
100p 3.111111e-01 3.627273e-01 2.756250e-01
[End]
