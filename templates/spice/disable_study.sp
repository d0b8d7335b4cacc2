* point {job}: {title}
option temp={temp}
{loads}
{levels}
* the output is held off its rail by a source for the whole transient
alter v_hold_{pin} dc={held}
alter @v_hold_on_{pin}[pwl] = [ 0 1 {end} 1 ]
save all {rail_currents}
tran {step} {end} 0 {max_step}
let held = abs(i(v_hold_{pin}))
let rail = abs({rail_sum})
meas tran held_at find held at={start}
meas tran rail_at find rail at={start}
let share = 0.1 * held_at
meas tran held_100 trig v({related}) val={input} {input_edge}=1 targ held val=$&share fall=1
meas tran held_100_last trig v({related}) val={input} {input_edge}=1 targ held val=$&share fall=last
let share = 0.5 * held_at
meas tran held_500 trig v({related}) val={input} {input_edge}=1 targ held val=$&share fall=1
let share = 0.05 * held_at
meas tran held_50 trig v({related}) val={input} {input_edge}=1 targ held val=$&share fall=1
let share = 0.1 * rail_at
meas tran rail_100 trig v({related}) val={input} {input_edge}=1 targ rail val=$&share fall=1
let share = 0.5 * rail_at
meas tran rail_500 trig v({related}) val={input} {input_edge}=1 targ rail val=$&share fall=1
echo "RESULT job={job} held_100=$&held_100 held_100_last=$&held_100_last held_500=$&held_500 held_50=$&held_50 rail_100=$&rail_100 rail_500=$&rail_500"
destroy all
alter @v_hold_on_{pin}[pwl] = [ 0 0 {end} 0 ]
