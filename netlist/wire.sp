* ==========================================================================================
* wire.sp  estimated wire load on every internal net
* ==========================================================================================
.param cwire = 0.15f
