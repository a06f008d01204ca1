* Typical trim code

* Held by the stage, step and ramp testbenches. Set from the production search run on the
* nominal circuit at tt (runs/trim_tt_nominal.log); make trim runs it on mismatch draws.
.param trimcode=15
