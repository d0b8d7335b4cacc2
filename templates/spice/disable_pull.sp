* point {job}: {title}
option temp={temp}
{loads}
{levels}
* the held current before the edge, from the operating point
alter v_hold_{pin} dc={held}
alter @v_hold_on_{pin}[pwl] = [ 0 1 {end} 1 ]
op
let current = abs(i(v_hold_{pin}))
* a pull that passes a tenth of that current with the output at the held level
let level = {held} {toward} {share} * current * {ohms}
alter v_pull_{pin} dc=$&level
set held_current = "$&current"
destroy all
alter @v_hold_on_{pin}[pwl] = [ 0 0 {end} 0 ]
* the pull is connected at the edge
alter @v_pull_on_{pin}[pwl] = [ 0 0 {start} 0 {release} 1 {end} 1 ]
tran {step} {end} 0 {max_step}
meas tran delay trig v({related}) val={input} {input_edge}=1 targ v({pin}) val={held} {edge}=1
echo "RESULT job={job} current=$held_current delay=$&delay"
destroy all
alter @v_pull_on_{pin}[pwl] = [ 0 0 {end} 0 ]
