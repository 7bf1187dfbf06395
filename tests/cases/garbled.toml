# A parameter file cut off in the middle of a line, which must fail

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
cgb  = = 1.8e-13 [
