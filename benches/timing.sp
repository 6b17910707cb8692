* ---------------------------------------------------------------------------
* timing.sp              whole-circuit bench timing
* ---------------------------------------------------------------------------
* The measurement scripts read these lines too, so each time lives here only.
* .csparam gives the control blocks the same values as vectors.

.param ten       = 1u
.param high_from = 100u
.param high_stop = 120u
.param low_from  = 240u
.param low_stop  = 320u

.csparam high_stop = {high_stop}
.csparam low_stop  = {low_stop}
