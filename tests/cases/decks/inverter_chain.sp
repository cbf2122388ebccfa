* chain of eight sg13g2_inv_1 driven by a clock
.lib cornerMOSlv.lib {corner}
.include {netlist}

Vdd vdd 0 {vdd}
Vin n0 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)
X1 n1 n0 vdd 0 sg13g2_inv_1
X2 n2 n1 vdd 0 sg13g2_inv_1
X3 n3 n2 vdd 0 sg13g2_inv_1
X4 n4 n3 vdd 0 sg13g2_inv_1
X5 n5 n4 vdd 0 sg13g2_inv_1
X6 n6 n5 vdd 0 sg13g2_inv_1
X7 n7 n6 vdd 0 sg13g2_inv_1
X8 n8 n7 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran {step} {stop} 0 {step}
let v_final = v(n8)[length(v(n8)) - 1]
print v_final
.endc
.end
