* point {job}: {title}
option temp={temp}
{levels}
* the output is held off its rail until the edge, then left on a large capacitor at that level
alter cload_{pin} = {keep}
alter v_hold_{pin} dc={held}
alter @v_hold_on_{pin}[pwl] = [ {hold} ]
save all {rail_currents}
tran {step} {end} 0 {max_step}
let driver = abs({rail_sum})
meas tran current find driver at={start}
let share = {share} * current
meas tran delay trig v({related}) val={input} {input_edge}=1 targ driver val=$&share fall=1
meas tran rest find driver at={stop}
echo "RESULT job={job} current=$&current delay=$&delay rest=$&rest"
destroy all
alter @v_hold_on_{pin}[pwl] = [ 0 0 {end} 0 ]
