* ----------------------------------------------------------------------------
* fixture_channel.sp  channel, electrode, bias and pin drivers
* ----------------------------------------------------------------------------
* The drivers' inputs en_in, tsel_in and tstep_in come from the including
* deck, as ideal levels (fixture.sp) or from the counter.

.param vsup={vdd} celec=2.0p ripple=0 ripple_phase=0 ibias_value=5u

.include ../circuits/tcr_channel.sp

* ----------------------------------------------------------------------------
* Supply impedance
* ----------------------------------------------------------------------------
* Bond wire and pad, damped by the channel's own decoupling
Rbond    supply   bond     0.3
Lbond    bond     vdd_pin  1.5n
Xchannel vdd_pin 0 ibias elec en tsel tstep osc_s osc_r tcr_channel

* ----------------------------------------------------------------------------
* Bias current
* ----------------------------------------------------------------------------
* The 5 uA comes from a supply of its own, so idd leaves it out. The
* 100 Mohm is the bench source's output resistance.
Vbias_supply  bias_supply  0       {vsup}
Ibias         bias_supply  ibias   {ibias_value}
Rbias         bias_supply  ibias   100meg

* ----------------------------------------------------------------------------
* Electrode
* ----------------------------------------------------------------------------
Rpad        elec       electrode  50
Celectrode  electrode  0          {celec}
Ileak       electrode  0          10p

* ----------------------------------------------------------------------------
* Control drivers
* ----------------------------------------------------------------------------
* Kit inverter pairs on the channel's own supply, so edges and source
* impedance at the pins are those of a logic driver.
.subckt bench_driver vdd vss in out
XMn1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

Xen_drive     vdd_pin 0 en_in    en     bench_driver
Xtsel_drive   vdd_pin 0 tsel_in  tsel   bench_driver
Xtstep_drive  vdd_pin 0 tstep_in tstep  bench_driver

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* counter input and route
Cload_s  osc_s  0  20f
Cload_r  osc_r  0  20f
