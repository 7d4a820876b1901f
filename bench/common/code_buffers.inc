* band and fine code bits from the params band and fine, through kit buffers on vdd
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
xbb0 band0 b0 vdd 0 sg13g2_buf_1
xbb1 band1 b1 vdd 0 sg13g2_buf_1
xbb2 band2 b2 vdd 0 sg13g2_buf_1
xbb3 band3 b3 vdd 0 sg13g2_buf_1
xbb4 band4 b4 vdd 0 sg13g2_buf_1
xbb5 band5 b5 vdd 0 sg13g2_buf_1
xbf0 fine0 f0 vdd 0 sg13g2_buf_1
xbf1 fine1 f1 vdd 0 sg13g2_buf_1
xbf2 fine2 f2 vdd 0 sg13g2_buf_1
xbf3 fine3 f3 vdd 0 sg13g2_buf_1
xbf4 fine4 f4 vdd 0 sg13g2_buf_1
xbf5 fine5 f5 vdd 0 sg13g2_buf_1
xbf6 fine6 f6 vdd 0 sg13g2_buf_1
xbf7 fine7 f7 vdd 0 sg13g2_buf_1
xbf8 fine8 f8 vdd 0 sg13g2_buf_1
xbf9 fine9 f9 vdd 0 sg13g2_buf_1
