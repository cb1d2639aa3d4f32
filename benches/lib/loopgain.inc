* loop gain from the voltage-injection ratio tv and the current-injection ratio ti
* The margin is read as the phase of -loop at the crossover, which has no jump near a margin of zero.
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_db = db(loop)
let loop_phase = 57.29578*ph(loop)
let margin = 57.29578*ph(-loop)
meas ac crossover when loop_db=0
meas ac pm find margin at=crossover
let phase_at = pm - 180
