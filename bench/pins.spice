* pin drive and loads shared by the benches

* trim code on pins, through 10 kohm
* the bit gains can be altered in a control loop without a reset
.param code=32
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
Et0 td0 0 vdd 0 {bit0}
Et1 td1 0 vdd 0 {bit1}
Et2 td2 0 vdd 0 {bit2}
Et3 td3 0 vdd 0 {bit3}
Et4 td4 0 vdd 0 {bit4}
Et5 td5 0 vdd 0 {bit5}
Rt0 td0 trim0 10k
Rt1 td1 trim1 10k
Rt2 td2 trim2 10k
Rt3 td3 trim3 10k
Rt4 td4 trim4 10k
Rt5 td5 trim5 10k

* vref load, 5 pF
XCref vref 0 cap_cmim w=57.7u l=57.7u
