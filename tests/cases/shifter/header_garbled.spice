* Test case (tests/test_shifter_benches.py): a header as signoff writes it, with one
* line of no kind that a header holds (an instance card): the sf bench must refuse it.
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.option seed=1 gmin=1e-15
R1 a 0 1k
.temp 25
.param vdd=1.8
.param lowvdd=1.2
