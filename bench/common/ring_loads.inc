* stand-ins for the ring's loads on rec and tap
* TDC data pair stand-in on rec
xl1 vcc rec_p el1 0 npn13G2 Nx=1
xl2 vcc rec_n el1 0 npn13G2 Nx=1
il1 el1 0 0.3m
* divider and outbuf stand-ins on tap
xl3 vcc tap_p el3 0 npn13G2 Nx=1
xl4 vcc tap_n el3 0 npn13G2 Nx=1
il3 el3 0 0.3m
xl5 vcc tap_p el5 0 npn13G2 Nx=1
xl6 vcc tap_n el5 0 npn13G2 Nx=1
il5 el5 0 0.3m
