* impscf OTA loop gain in phase 1
.param on1={vdd}
.include loop_network.sp
.end
