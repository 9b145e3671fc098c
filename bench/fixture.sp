* ----------------------------------------------------------------------------
* fixture.sp  channel, electrode, bias and control drivers
* ----------------------------------------------------------------------------
* A deck overrides these defaults with .param lines after its .include
* and changes them between runs with alterparam and reset. Each deck
* brings its own supply source on node supply.

.param vsup={vdd} celec=2.0p ripple=0 ripple_phase=0 ibias_value=5u
.param t_en=100n tsel_on=0 tstep_on=0
.param t_tsel=1  tsel_after={tsel_on}
.param t_tstep=1 tstep_after={tstep_on}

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
* Ideal levels reach the pins through kit inverter pairs on the channel's
* own supply, so edges and source impedance are those of a logic driver.
.subckt bench_driver vdd vss in out
XMn1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

Ven_in     en_in     0  PWL(0 0 {t_en} 0 {t_en + 1n} {vsup})
Vtsel_in   tsel_in   0  PWL(0 {tsel_on * vsup}  {t_tsel}  {tsel_on * vsup}  {t_tsel + 1n}  {tsel_after * vsup})
Vtstep_in  tstep_in  0  PWL(0 {tstep_on * vsup} {t_tstep} {tstep_on * vsup} {t_tstep + 1n} {tstep_after * vsup})
Xen_drive     vdd_pin 0 en_in    en     bench_driver
Xtsel_drive   vdd_pin 0 tsel_in  tsel   bench_driver
Xtstep_drive  vdd_pin 0 tstep_in tstep  bench_driver

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* counter input and route
Cload_s  osc_s  0  20f
Cload_r  osc_r  0  20f
