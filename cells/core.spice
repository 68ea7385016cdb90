* ==============================================================================
* core.spice    Rectifier and shunt limiter, the drawn core
* ==============================================================================

.include rect.spice
.include lim.spice

.subckt core rfp rfn vrect vref ibl vss
xrect rfp   rfn  vrect vss     rect
xlim  vrect vref ibl   vss     lim
.ends core
