* point {job}: {title}
option temp={temp}
{loads}
{levels}
* a pull to the other rail is connected from the operating point on, so the output sits off its driven rail by the pull's drop
alter r_pull_{pin} = {pull_ohms}
alter v_pull_{pin} dc={far}
alter @v_pull_on_{pin}[pwl] = [ 0 1 {end} 1 ]
tran {step} {end} 0 {max_step}
meas tran before find v({pin}) at={start}
let moved = before {toward} {share} * {vdd}
meas tran delay trig v({related}) val={input} {input_edge}=1 targ v({pin}) val=$&moved {edge}=1
echo "RESULT job={job} before=$&before delay=$&delay"
destroy all
alter @v_pull_on_{pin}[pwl] = [ 0 0 {end} 0 ]
alter r_pull_{pin} = {default_ohms}
