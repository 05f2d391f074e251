* =============================================================================
* header.spice   corner parameters of the array run, no kit models
* =============================================================================
.param vdd = 1.8 vref = 1.2
