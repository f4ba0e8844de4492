* ==========================================================================================
* wire_doubled.sp  doubled wire-load estimate for the wire-load rerun
* ==========================================================================================
.param cwire = 0.30f
