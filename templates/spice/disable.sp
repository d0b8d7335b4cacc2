* point {job}: {title}
option temp={temp}
{loads}
{levels}
* the output is held off its rail, so that its driver carries a current until the disabling edge
alter v_hold_{pin} dc={held}
alter @v_hold_on_{pin}[pwl] = [ 0 1 {end} 1 ]
tran {step} {end} 0 {max_step}
let driver = abs(i(v_hold_{pin}))
meas tran current find driver at={start}
let share = {share} * current
meas tran delay trig v({related}) val={input} {input_edge}=1 targ driver val=$&share fall=1
meas tran rest find driver at={stop}
echo "RESULT job={job} current=$&current delay=$&delay rest=$&rest"
destroy all
alter @v_hold_on_{pin}[pwl] = [ 0 0 {end} 0 ]
