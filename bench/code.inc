* trim code inputs, static, through a source resistance
.param code=127
.param b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vc6 c6r 0 dc {b6*vdd}
vc5 c5r 0 dc {b5*vdd}
vc4 c4r 0 dc {b4*vdd}
vc3 c3r 0 dc {b3*vdd}
vc2 c2r 0 dc {b2*vdd}
vc1 c1r 0 dc {b1*vdd}
vc0 c0r 0 dc {b0*vdd}
rc6 c6r c6 1k
rc5 c5r c5 1k
rc4 c4r c4 1k
rc3 c3r c3 1k
rc2 c2r c2 1k
rc1 c1r c1 1k
rc0 c0r c0 1k
