* pce_deck: parameters of a pce run, for the tests of its reader
* ==============================================================================
* pce_deck.spice    Measurement parameters of a made-up pce run
* ==============================================================================

.param prf_dbm=0 freq=2.4e9
.param tsettle=20n   $ end of settling
.param ncycles=48
.end
