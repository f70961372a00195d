* IREF of the output capacitance cases
.param iref=100e-6
