* IREF include without the parameter
.param iref_ua=100
