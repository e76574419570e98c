* Bench fixture for pienotch-lna

* 1 nH, 0.2 ohm bond wire from the supply to the VDD pin
.subckt bond_wire SUPPLY VDD
L1 SUPPLY mid 1n
R1 mid VDD 0.2
.ends bond_wire

* Static trim and mode pins, each tied through 1 kohm to HIGH or to ground.
* The open side is 1 Tohm, so the same two resistors serve every code.
.subckt trim_pins HIGH F0 F1 F2 Q0 Q1 Q2 Q3 EN LG fcode=4 qcode=0 en=1 lg=0
RF0H HIGH F0 {1k+1e12*(1-(fcode-2*floor(fcode/2)))}
RF0L F0 0 {1k+1e12*(fcode-2*floor(fcode/2))}
RF1H HIGH F1 {1k+1e12*(1-(floor(fcode/2)-2*floor(fcode/4)))}
RF1L F1 0 {1k+1e12*(floor(fcode/2)-2*floor(fcode/4))}
RF2H HIGH F2 {1k+1e12*(1-(floor(fcode/4)))}
RF2L F2 0 {1k+1e12*(floor(fcode/4))}
RQ0H HIGH Q0 {1k+1e12*(1-(qcode-2*floor(qcode/2)))}
RQ0L Q0 0 {1k+1e12*(qcode-2*floor(qcode/2))}
RQ1H HIGH Q1 {1k+1e12*(1-(floor(qcode/2)-2*floor(qcode/4)))}
RQ1L Q1 0 {1k+1e12*(floor(qcode/2)-2*floor(qcode/4))}
RQ2H HIGH Q2 {1k+1e12*(1-(floor(qcode/4)-2*floor(qcode/8)))}
RQ2L Q2 0 {1k+1e12*(floor(qcode/4)-2*floor(qcode/8))}
RQ3H HIGH Q3 {1k+1e12*(1-(floor(qcode/8)))}
RQ3L Q3 0 {1k+1e12*(floor(qcode/8))}
RENH HIGH EN {1k+1e12*(1-en)}
RENL EN 0 {1k+1e12*en}
RLGH HIGH LG {1k+1e12*(1-lg)}
RLGL LG 0 {1k+1e12*lg}
.ends trim_pins
