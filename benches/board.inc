* bench bias
iibias vin ibias 5u
cibias ibias 0 1p

* the reference's 10 kohm source resistance
rrefsrc refsrc ref 10k

* bondwire, esl, esr and the capacitor off chip
lbond vout pad 1n
rbond pad n1 0.9m
lesl n1 n2 2n
resr n2 n3 {esr}
cload n3 0 1u
