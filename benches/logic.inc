.include benches/cal.inc

* selector ahead of the kit buffers: the logic's outputs, or with hold the
* bench's code and run high
bc4 c4 0 v = hold*vlogic*(floor(code/16)-2*floor(code/32)) + (1-hold)*v(s4)
bc3 c3 0 v = hold*vlogic*(floor(code/8)-2*floor(code/16)) + (1-hold)*v(s3)
bc2 c2 0 v = hold*vlogic*(floor(code/4)-2*floor(code/8)) + (1-hold)*v(s2)
bc1 c1 0 v = hold*vlogic*(floor(code/2)-2*floor(code/4)) + (1-hold)*v(s1)
bc0 c0 0 v = hold*vlogic*(code-2*floor(code/2)) + (1-hold)*v(s0)
bcr cr 0 v = hold*vlogic + (1-hold)*v(sr)
