*******************************************************************************
* channel.spice   one strip readout channel, CSA to discriminator
*******************************************************************************
.subckt channel IN OUT IBIAS IRF ITH T0 T1 T2 T3 T4 VDD VSS

* front end
XCSA   IN   IN   VCSA IRF  VBL  VBPF VBNF VCN  VDD VSS   csa_core

* shaper
XSH    VCSA VBL  VSH  VSH  IBSH VDD  VSS                 shaper

* threshold and discriminator
XDAC   ITH  T0   T1   T2   T3   T4   THR  VDD  VSS       trimdac
XDISC  VSH  THR  VBLD OUT  IBD  VDD  VSS                 disc

* bias
XBIAS  IBIAS VBPF VBNF VCN VBL VBLD IBSH IBD VDD VSS      bias
.ends channel
