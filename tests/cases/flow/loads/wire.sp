* ==========================================================================================
* wire.sp  wire load for the load generator's tests
* ==========================================================================================
.param cwire = 0.5f
