* Test case (tests/test_shifter_benches.py): a header as signoff writes it without
* its .option line (the project's [spice] options): the sf bench must refuse it.
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.temp 25
.param vdd=1.8
.param lowvdd=1.2
