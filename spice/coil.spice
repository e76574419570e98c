* Lumped coil: Q = 8 at its frequency of use fq, loss rising with temperature
.subckt coil a b l=1n fq=2.44e9
L1 a mid {l}
R1 mid b r={2*3.14159265*fq*l/8} tc1=3.9e-3
.ends coil
