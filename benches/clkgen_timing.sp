* impscf_clkgen phase timing into the loads of impscf_sc
.include ../cells/impscf_clkgen.spice

.param period={1/256k} clock_delay=1u cycles=3

* supply and clock
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk_src 0 PULSE(0 {vdd} {clock_delay} 2n 2n {period/2 - 2n} {period})
RCLK clk_src clk 500

XDUT clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss impscf_clkgen

* Each phase carries the charge that one full swing of it moves into the extracted
* impscf_sc at tt (make phaseloads), plus the 20 fF wire estimate of the channel netlist.
CP1 p1 0 27.5f
CP1B p1b 0 27.6f
CP1D p1d 0 31.8f
CP1DB p1db 0 32.7f
CP2 p2 0 26.4f
CP2B p2b 0 26.3f
CP2D p2d 0 32.0f
CP2DB p2db 0 30.9f

.tran 0.1n {clock_delay + cycles*period} 0 0.2n
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)

* settings for the post script
.meas tran supply_v param='vdd'
.meas tran period_s param='period'
.meas tran clock_delay_s param='clock_delay'

.control
run
wrdata phases.txt v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.endc
.end
