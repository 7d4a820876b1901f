* band and fine code bits from the params band and fine, through the logic's output stage
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 f8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 f9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xbb0 b0 band0 code_driver
xbb1 b1 band1 code_driver
xbb2 b2 band2 code_driver
xbb3 b3 band3 code_driver
xbb4 b4 band4 code_driver
xbb5 b5 band5 code_driver
xbf0 f0 fine0 code_driver
xbf1 f1 fine1 code_driver
xbf2 f2 fine2 code_driver
xbf3 f3 fine3 code_driver
xbf4 f4 fine4 code_driver
xbf5 f5 fine5 code_driver
xbf6 f6 fine6 code_driver
xbf7 f7 fine7 code_driver
xbf8 f8 fine8 code_driver
xbf9 f9 fine9 code_driver
