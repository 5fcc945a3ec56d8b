* 8:4 serializer, four ser2 cells on the 312.5 MHz clock
.subckt mux8to4 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB Q0 Q1 Q2 Q3 VDD VSS

* cell j sends D<j> then D<j+4>
X0 D0 D4 CK CKB Q0 VDD VSS ser2
X1 D1 D5 CK CKB Q1 VDD VSS ser2
X2 D2 D6 CK CKB Q2 VDD VSS ser2
X3 D3 D7 CK CKB Q3 VDD VSS ser2

* clock spine along 4 cells at a 20 um pitch, 80 um at 0.2 fF/um
cw_ck CK VSS 16f
cw_ckb CKB VSS 16f

* outputs to the 4:2 inputs, 40 um at 0.2 fF/um
cw_q0 Q0 VSS 8f
cw_q1 Q1 VSS 8f
cw_q2 Q2 VSS 8f
cw_q3 Q3 VSS 8f
.ends mux8to4
