* sicflicker bench fixture
* Every bench includes this file and places the amplifier between its
* nodes vdd, inp, inn, ref, out and trim0 to trim5. Each source ramps with the supply during
* the first trise, so a transient starts from a dead chip, and holds its DC
* value for .op, .ac and .noise.

.include ../spice/ina.spice

.param vdiff=0 vstep=0 tstep=1 acdiff=0 code=32 trise=10u

* supply and a probe of the simulation temperature
Vdd vdd 0 DC {vdd} PWL(0 0 {trise} {vdd})
Btemperature temperature 0 V={temper}

* bridge: 1 kohm arms excited from 2 vcm, imbalance as a source in each output arm
Vexc exc 0 DC {2*vcm} PWL(0 0 {trise} {2*vcm})
Rbridge1 exc bp 1k
Rbridge2 bp 0 1k
Rbridge3 exc bn 1k
Rbridge4 bn 0 1k
Vsp inp bp DC {vdiff/2} AC {acdiff/2} PWL(0 {vdiff/2} {tstep} {vdiff/2} {tstep+1u} {vstep/2})
Vsn inn bn DC {-vdiff/2} AC {-acdiff/2} PWL(0 {-vdiff/2} {tstep} {-vdiff/2} {tstep+1u} {-vstep/2})

* reference pin
Vref refsource 0 DC 0.9 PWL(0 0 {trise} 0.9)
Rref refsource ref 10

* trim code, offset binary, set 1 ns after the supply ramp
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vtrim0 trimsource0 0 DC {vdd*bit0} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit0})
Vtrim1 trimsource1 0 DC {vdd*bit1} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit1})
Vtrim2 trimsource2 0 DC {vdd*bit2} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit2})
Vtrim3 trimsource3 0 DC {vdd*bit3} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit3})
Vtrim4 trimsource4 0 DC {vdd*bit4} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit4})
Vtrim5 trimsource5 0 DC {vdd*bit5} PWL(0 0 {trise} 0 {trise+1n} {vdd*bit5})
Rtrim0 trimsource0 trim0 1k
Rtrim1 trimsource1 trim1 1k
Rtrim2 trimsource2 trim2 1k
Rtrim3 trimsource3 trim3 1k
Rtrim4 trimsource4 trim4 1k
Rtrim5 trimsource5 trim5 1k

* load on OUT
Cload out 0 10p
