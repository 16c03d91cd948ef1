* dc_start
* The including deck's operating points start from gmin stepping, with no plain
* Newton solve before it and up to 1000 Newton iterations a step. On the drawn
* passives the default steps failed at ss_cold, after which ngspice took the
* point from a transient ramp, which is no DC solution (Design failures, "Loop
* margin about a point from a transient ramp" and "THD and mode benches about
* a point from a transient ramp"), and a plain Newton solve from the first
* guess overflowed in a string unit's behavioural body at tt and 7 nA. Each
* deck's post script or the model bench refuses a point from a ramp.
.option noopiter itl1=1000
