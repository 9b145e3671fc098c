* ----------------------------------------------------------------------------
* fixture.sp  channel, electrode, bias and control drivers
* ----------------------------------------------------------------------------
* A deck overrides these defaults with .param lines after its .include
* and changes them between runs with alterparam and reset. Each deck
* brings its own supply source on node supply.

.include fixture_channel.sp

.param t_en=100n tsel_on=0 tstep_on=0
.param t_tsel=1  tsel_after={tsel_on}
.param t_tstep=1 tstep_after={tstep_on}

* ----------------------------------------------------------------------------
* Control levels
* ----------------------------------------------------------------------------
* Ideal levels, sharpened by the drivers in fixture_channel.sp
Ven_in     en_in     0  PWL(0 0 {t_en} 0 {t_en + 1n} {vsup})
Vtsel_in   tsel_in   0  PWL(0 {tsel_on * vsup}  {t_tsel}  {tsel_on * vsup}  {t_tsel + 1n}  {tsel_after * vsup})
Vtstep_in  tstep_in  0  PWL(0 {tstep_on * vsup} {t_tstep} {tstep_on * vsup} {t_tstep + 1n} {tstep_after * vsup})
