* contact temperature coefficients
.param   tc1rsn=  1.422E-03
.param   tc1rcn=   2.254e-4
.param   tc2rcn=  -1.038e-6
.param
* a comment between the card and its continuation
+ nfom_dw = 0.017u
