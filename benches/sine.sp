* impscf 2 kHz sine through 10 kohm
.include ../cells/impscf.spice
.include ../cells/impscf_wires.spice

.param period={1/256k} clock_delay=1u
.param settle_cycles=8 measure_cycles=128
.param stop_at={clock_delay + (settle_cycles + measure_cycles + 1)*period}

* supply, reference and clock
VDD vdd 0 {vdd}
VSS vss 0 0
VCMSRC vcm_src 0 0.9
RCM vcm_src vcm 1k
VCLK clk_src 0 PULSE(0 {vdd} {clock_delay} 2n 2n {period/2 - 2n} {period})
RCLK clk_src clk 500

* 0.4 Vpp at 2 kHz, exactly 128 clock periods
VINSRC vin_src 0 SIN(0.9 0.2 2k {clock_delay})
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

* Start VOUT where the ideal filter's steady state puts it before the first sample,
* 0.2 V * |H| * sin(arg H - pi/128) = +100 mV, so little of the start-up settling is left
* to fit out after the 8 settling cycles.
.ic v(vout)=1.0 v(xdut.vx)=0.9 v(xdut.xsc.b)=0.9 v(xdut.xsc.a2)=0.9 v(xdut.xsc.a3)=0.9

* KLU gives the same samples as the default solver, about a fifth faster. The
* tighter reltol keeps the charge that the switches leave each cycle accurate.
.options klu reltol=1e-4
.tran 20n {stop_at} 0 50n
.save v(vout) v(vin)

* settings for the post script
.meas tran clock_delay_s param='clock_delay'
.meas tran settle_cycles param='settle_cycles'
.meas tran measure_cycles param='measure_cycles'

.control
run
wrdata sine.txt v(vout) v(vin)
.endc
.end
