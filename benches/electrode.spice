* ------------------------------------------------------------------------
* electrode.spice   skin electrode model for the benches
* ------------------------------------------------------------------------
* Series resistance, then charge-transfer resistance beside the
* double-layer capacitance: the electrode-imbalance network of the ECG
* equipment standards.

.subckt electrode body lead
rseries   body   middle 1k
rtransfer middle lead   51k
cdouble   middle lead   47n
.ends electrode
