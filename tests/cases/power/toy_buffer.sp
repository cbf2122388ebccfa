* Toy cell for the energy check: ideal switches charge a 10 fF internal node and the output from VDD
* while A is high and discharge them to VSS while it is low. 1 Gohm from VDD to VSS and 2 Gohm from A
* to VSS are its leakage.
.subckt toy_buffer Y A VDD VSS
E_inv a_n VSS VDD A 1
S_up_int n1 VDD A VSS toy_switch
S_down_int n1 VSS a_n VSS toy_switch
C_int n1 VSS 10f
S_up Y VDD A VSS toy_switch
S_down Y VSS a_n VSS toy_switch
R_leak VDD VSS 1g
R_input A VSS 2g
.model toy_switch sw vt=0.6 vh=0.01 ron=1k roff=1e15
.ends
