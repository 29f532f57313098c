* impscf step response through 10 kohm
.include ../cells/impscf.spice
.include ../cells/impscf_wires.spice

.param period={1/256k} clock_delay=1u
.param cycles_before=30 cycles_after=60
.param step_at={clock_delay + cycles_before*period + 0.75*period}
.param stop_at={clock_delay + (cycles_before + cycles_after + 1)*period}

* supply, reference and clock
VDD vdd 0 {vdd}
VSS vss 0 0
VCMSRC vcm_src 0 0.9
RCM vcm_src vcm 1k
VCLK clk_src 0 PULSE(0 {vdd} {clock_delay} 2n 2n {period/2 - 2n} {period})
RCLK clk_src clk 500

* input step of 0.3 V with a 100 ns edge
VINSRC vin_src 0 PWL(0 0.9 {step_at} 0.9 {step_at + 100n} 1.2)
RIN vin_src vin 10k

* trim at mid-code
VT5 trim5 0 {vdd}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vdd vss vin vcm vout clk trim5 trim4 trim3 trim2 trim1 trim0 impscf
CLOAD vout 0 2p
XWIRES xdut.vx vout vin xdut.ib xdut.it xdut.p1 xdut.p1b xdut.p1d xdut.p1db xdut.p2 xdut.p2b xdut.p2d xdut.p2db vss impscf_wires

.ic v(vout)=0.9 v(xdut.vx)=0.9 v(xdut.xsc.b)=0.9 v(xdut.xsc.a2)=0.9 v(xdut.xsc.a3)=0.9

* KLU gives the same samples as the default solver, about a fifth faster. The
* tighter reltol keeps the charge that the switches leave each cycle accurate.
.options klu reltol=1e-4
.tran 20n {stop_at} 0 50n
.save v(vout) v(vin) i(VDD)

* settings for the post script
.meas tran clock_delay_s param='clock_delay'
.meas tran cycles_before param='cycles_before'
.meas tran cycles_after param='cycles_after'

.control
run
wrdata step.txt v(vout) v(vin) i(vdd)
.endc
.end
