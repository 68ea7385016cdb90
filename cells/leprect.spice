* ==============================================================================
* leprect.spice    Top level of the RF power front end, wiring only
* ==============================================================================

.include core.spice
.include bias.spice
.include ldo.spice
.include por.spice

.subckt leprect rfp rfn vref vrect vout por_n vss
xcore rfp   rfn vrect vref ibl vss         core
xbias vrect ibl ibo   ibp  vss             bias
xldo  vrect vref ibo  fb   fb   vout vss   ldo
xpor  vrect vref ibp  vout por_n vss       por
.ends leprect
