* Cascode biases from VDDL. VCN is the gate voltage of an NMOS unit at Iq_u
* plus a fixed drop, which is what the chain sinks under the cascodes need at
* every corner. VBO puts the outmirror input drain near the OUT level.
.subckt vbias VDDL VSS OREF VCN VBO
* VCN
XPV VCN OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XRV VCN VS VSS sky130_fd_pr__res_high_po_0p35 l=350
XVS VS VS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
* VBO
XPB VBO OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XRB VBO VSS VSS sky130_fd_pr__res_high_po_0p35 l=190
* VBO bypass, so the outmirror cascode gate does not follow the signal
XCB VBO VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends
