* ==============================================================================
* budget_rect.spice    Two-stage rectifier netlist for the budget's reader
* ==============================================================================

.subckt rect rfp rfn vrect vss
XMN1 a1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 $ switch
XMN2 b1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMP1 a1 b1 v1  v1  sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2
XMP2 b1 a1 v1  v1  sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2
XMN3 a2 b2 v1  v1  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMN4 b2 a2 v1  v1  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMP3 a2 b2 vrect vrect sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2
XMP4 b2 a2 vrect vrect sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2
cb1 a1 vss 3f $ bottom plate estimate
cb2 b1 vss 3f $ bottom plate estimate
.ends rect
