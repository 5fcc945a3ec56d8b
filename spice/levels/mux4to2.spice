* 4:2 serializer to the half-rate streams E and O on the 625 MHz clock
.subckt mux4to2 D0 D1 D2 D3 CK CKB E O VDD VSS

* E takes D0 then D2, O takes D1 then D3
XE D0 D2 CK CKB E VDD VSS ser2
XO D1 D3 CK CKB O VDD VSS ser2

* clock spine along 2 cells at a 20 um pitch, 40 um at 0.2 fF/um
cw_ck CK VSS 8f
cw_ckb CKB VSS 8f

* E and O to the tap latches, 40 um at 0.2 fF/um
cw_e E VSS 8f
cw_o O VSS 8f
.ends mux4to2
