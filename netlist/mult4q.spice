* mult4q: the core on VDDL with its rail and biases, from VDD, VSS and IBIAS.
.subckt mult4q VDD VSS IBIAS IX IY OUT
XIBM IBIAS OREF OSRC OCAS VSS ibm
XRAIL VDD VDDL VSS OSRC OCAS OREF N Y Y VCN rail
XSTART VDD VSS OSRC N Y startup
XBIAS VDDL VSS OREF VCN VBO vbias
XCORE VDDL VSS VCN VBO IX IY OUT core
.ends
