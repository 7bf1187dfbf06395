# The tt parameters at 1.3 V without Cc, which must fail

[operating]
level      = 1.300000000e+00
vdd        = 1.800000000e+00
temp       = 2.700000000e+01

[m1]
gm         = 6.707880215e-04
gds        = 4.266129753e-06
gmbs       = 1.219161101e-04
id         = 2.977975320e-05
cgs        = 1.082224021e-12
cgd        = 4.559848414e-14
cgb        = 1.794220780e-13
cdg        = -4.009166652e-13
cdb        = 4.635743029e-14
csb        = 5.605695543e-14
fingers    = 1.600000000e+01
width      = 1.125000000e+01
length     = 1.500000000e+00

[m2]
gm         = 6.701307868e-04
gds        = 4.237938359e-06
gmbs       = 1.217981955e-04
id         = 2.975121905e-05
cgs        = 1.081942236e-12
cgd        = 4.551604194e-14
cgb        = 1.794847973e-13
cdg        = -4.008006277e-13
cdb        = 4.620933054e-14
csb        = 5.605695567e-14
fingers    = 1.600000000e+01
width      = 1.125000000e+01
length     = 1.500000000e+00

[m3]
gm         = 2.726708690e-04
gds        = 2.726598126e-06
gmbs       = 6.243988160e-05
id         = 2.977975165e-05
cgs        = 2.133939888e-13
cgd        = 9.007746298e-16
cgb        = 5.581785920e-14
cdg        = -7.981323321e-14
cdb        = 1.088373126e-14
csb        = 1.918697537e-14
fingers    = 4.000000000e+00
width      = 1.050000000e+01
length     = 1.500000000e+00

[m4]
gm         = 2.724838613e-04
gds        = 2.745431181e-06
gmbs       = 6.240377186e-05
id         = 2.975121822e-05
cgs        = 2.133982319e-13
cgd        = 9.038563114e-16
cgb        = 5.581604544e-14
cdg        = -7.981683349e-14
cdb        = 1.092667968e-14
csb        = 1.486602030e-14
fingers    = 4.000000000e+00
width      = 1.050000000e+01
length     = 1.500000000e+00

[tail]
gm         = 9.691235711e-04
gds        = 5.661211562e-06
gmbs       = 2.286099039e-04
id         = 5.953094375e-05
cgs        = 2.219553475e-13
cgd        = 1.204209279e-14
cgb        = 3.423365484e-14
cdg        = -7.943463891e-14
cdb        = 1.797168441e-14
csb        = 2.087156678e-14
fingers    = 6.000000000e+00
width      = 8.000000000e+00
length     = 1.000000000e+00

[m5]
gm         = 5.698268527e-03
gds        = 8.570215972e-05
gmbs       = 1.328411817e-03
id         = 5.883234162e-04
cgs        = 2.908359380e-12
cgd        = 1.718536048e-14
cgb        = 8.796659565e-13
cdg        = -1.085819513e-12
cdb        = 2.112949243e-13
csb        = 2.795373109e-13
fingers    = 3.200000000e+01
width      = 2.400000000e+01
length     = 1.200000000e+00

[header]
gm         = 5.268480432e-04
gds        = 1.052436285e-01
gmbs       = 1.863244794e-04
id         = 5.883234158e-04
cgs        = 4.643889985e-13
cgd        = 5.198713901e-13
cgb        = 6.885878110e-14
cdg        = -5.937742800e-15
cdb        = 1.734987626e-13
csb        = 1.844495733e-13
fingers    = 2.000000000e+01
width      = 2.500000000e+01
length     = 2.500000000e-01

[m6]
gm         = 6.417596976e-03
gds        = 4.386090689e-05
gmbs       = 1.426263354e-03
id         = 5.233161599e-04
cgs        = 2.594744121e-13
cgd        = 2.400455948e-14
cgb        = 3.145531396e-14
cdg        = -8.538860197e-14
cdb        = 2.498344882e-14
csb        = 4.482231072e-14
fingers    = 5.000000000e+01
width      = 2.000000000e+00
length     = 5.000000000e-01

[passive]
cf         = 2.465424200e-12
rz         = 1.638873928e+03
rb         = 2.090615994e+05
cl         = 5.000000000e-11
rl         = 2.000000000e+04

[stray]
a          = 1.170497776e-13
g          = 6.965795410e-14
zc         = 1.637390000e-14
out        = 1.965831600e-13
mirror     = 3.856041354e-14
inp        = 3.198095000e-14
a_g        = 1.216200000e-13
a_zc       = 5.280600000e-16
a_out      = 4.695418000e-14
a_mirror   = 1.162260000e-14
a_inp      = 1.232850000e-14
g_zc       = 2.995000000e-17
g_out      = 7.315480000e-15
g_mirror   = 3.494930000e-15
g_inp      = 2.714700000e-16
zc_out     = 3.805900000e-13
zc_mirror  = 0.000000000e+00
zc_inp     = 0.000000000e+00
out_mirror = 1.237690000e-14
out_inp    = 1.210340000e-14
mirror_inp = 5.489600000e-16
