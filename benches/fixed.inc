* trim code and run from kit buffers on vlogic
vc4 c4 0 {vlogic*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vlogic*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vlogic*(code-2*floor(code/2))}
vcr cr 0 {vlogic*runlevel}
xb4 t4 c4 vlogic 0 sg13g2_buf_1
xb3 t3 c3 vlogic 0 sg13g2_buf_1
xb2 t2 c2 vlogic 0 sg13g2_buf_1
xb1 t1 c1 vlogic 0 sg13g2_buf_1
xb0 t0 c0 vlogic 0 sg13g2_buf_1
xbr run cr vlogic 0 sg13g2_buf_1
xbc cmpbuf cmp vlogic 0 sg13g2_buf_1
xbpg pgoodbuf pgood vlogic 0 sg13g2_buf_1
