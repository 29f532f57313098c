* impscf OTA loop gain in phase 2
.param on1=0
.include loop_network.sp
.end
