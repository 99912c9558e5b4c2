*******************************************************************************
* channel.spice   one strip readout channel, CSA to discriminator
*******************************************************************************
.subckt channel IN OUT IBIAS IRF ITH T0 T1 T2 T3 T4 SU SUL SB VDD VSS

* front end
XCSA   IN   IN   VCSA IRF  IRF  VBL  VBPF VBNF VCN  VG3  SU   VDD VSS  csa_core

* shaper and baseline servo
XSH    VCSA VBL  VSH  VSH  VS   IBSH VDD  VSS                      shaper
XSV    VSH  VREF VS   SUL  SB   IBSH VDD  VSS                      servo

* threshold and discriminator
XDAC   ITH  T0   T1   T2   T3   T4   THR  VRTH VDD  VSS            trimdac
XDISC  VSH  THR  VRTH OUT  IBD  VDD  VSS                           disc

* bias
XBIAS  IBIAS VBPF VBNF VCN VG3 VBL VBL VREF VRTH IBSH IBD SU VDD VSS      bias
.ends channel
