.param ip0=0.00101
.param vsg0=0.7846
.param gm1=4.89e-4O
