* ---------------------------------------------------------------------------
* timing.sp              whole-circuit bench timing
* ---------------------------------------------------------------------------
* The measurement scripts read these lines too, so each time lives here only.
* .csparam gives the control blocks the same values as vectors.

* Enable and settled windows
.param ten            = 1u
.param high_from      = 100u
.param high_stop      = 120u
.param low_from       = 240u
.param low_stop       = 320u

* Range change, down at a Z2 crest found after crest_look, up at up_switch
.param crest_look     = 60u
.param down_stop      = 300u
.param up_switch      = 240u
.param up_stop        = 340u

* Target step on a settled tone. On the high range at code 127 the envelope
* creeps down from its first overshoot until about 80 us, and on the low
* range at code 0 the tone takes about 300 us from enable to settle.
.param step_high      = 90u
.param step_high_stop = 140u
.param step_low       = 380u
.param step_low_stop  = 530u

.csparam high_from      = {high_from}
.csparam high_stop      = {high_stop}
.csparam low_from       = {low_from}
.csparam low_stop       = {low_stop}
.csparam crest_look     = {crest_look}
.csparam crest_stop     = {crest_look + 1u}
.csparam down_stop      = {down_stop}
.csparam up_switch      = {up_switch}
.csparam up_stop        = {up_stop}
.csparam step_high      = {step_high}
.csparam step_high_stop = {step_high_stop}
.csparam step_low       = {step_low}
.csparam step_low_stop  = {step_low_stop}
