* Cascode biases from VDDL. VCN is the gate voltage of an NMOS unit at Iq_u
* plus a fixed drop, which is what the chain sinks under the cascodes need at
* every corner. VBO puts the outmirror input drain near the OUT level.
.subckt vbias VDDL VSS OREF VCN VBO
* VCN: the feed and the diode are two stacked pairs of units, four times a
* unit's area for matching
XPV_1 PV1 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_2 VCN OREF PV1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_3 PV2 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_4 VCN OREF PV2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XRV VCN VS VSS sky130_fd_pr__res_high_po_0p35 l=370
XVS_1 VS VS VS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XVS_2 VS1 VS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XVS_3 VS VS VS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XVS_4 VS2 VS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
* VBO
XPB VBO OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XRB VBO VSS VSS sky130_fd_pr__res_high_po_0p35 l=190
* VBO bypass, so the outmirror cascode gate does not follow the signal
XCB VBO VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends
