* Typical trim code

* Held by the stage, step and ramp testbenches. Set from the production trim at tt on the
* nominal circuit (make trim CORNER=tt), which prints the code.
.param trimcode=17
