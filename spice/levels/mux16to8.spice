* 16:8 serializer, eight ser2 cells on the 156.25 MHz clock
.subckt mux16to8 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CK CKB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* cell j sends D<j> then D<j+8>
X0 D0 D8 CK CKB Q0 VDD VSS ser2
X1 D1 D9 CK CKB Q1 VDD VSS ser2
X2 D2 D10 CK CKB Q2 VDD VSS ser2
X3 D3 D11 CK CKB Q3 VDD VSS ser2
X4 D4 D12 CK CKB Q4 VDD VSS ser2
X5 D5 D13 CK CKB Q5 VDD VSS ser2
X6 D6 D14 CK CKB Q6 VDD VSS ser2
X7 D7 D15 CK CKB Q7 VDD VSS ser2

* clock spine along 8 cells at a 20 um pitch, 160 um at 0.2 fF/um
cw_ck CK VSS 32f
cw_ckb CKB VSS 32f

* inputs from the 32:16 stage, 30 um at 0.2 fF/um
cw_d0 D0 VSS 6f
cw_d1 D1 VSS 6f
cw_d2 D2 VSS 6f
cw_d3 D3 VSS 6f
cw_d4 D4 VSS 6f
cw_d5 D5 VSS 6f
cw_d6 D6 VSS 6f
cw_d7 D7 VSS 6f
cw_d8 D8 VSS 6f
cw_d9 D9 VSS 6f
cw_d10 D10 VSS 6f
cw_d11 D11 VSS 6f
cw_d12 D12 VSS 6f
cw_d13 D13 VSS 6f
cw_d14 D14 VSS 6f
cw_d15 D15 VSS 6f

* outputs to the 8:4 inputs, 40 um at 0.2 fF/um
cw_q0 Q0 VSS 8f
cw_q1 Q1 VSS 8f
cw_q2 Q2 VSS 8f
cw_q3 Q3 VSS 8f
cw_q4 Q4 VSS 8f
cw_q5 Q5 VSS 8f
cw_q6 Q6 VSS 8f
cw_q7 Q7 VSS 8f
.ends mux16to8
