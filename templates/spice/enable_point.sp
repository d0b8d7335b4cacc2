* point {job}: {title}
option temp={temp}
{loads}
{levels}
* the output waits at the other rail until the enabling edge
alter v_hold_{pin} dc={rail}
alter @v_hold_on_{pin}[pwl] = [ {hold} ]
tran {step} {end} 0 {max_step}
meas tran start find v({pin}) at={start}
meas tran delay trig v({related}) val={input} {input_edge}=1 targ v({pin}) val={output} {edge}=1
meas tran slew trig v({pin}) val={from} {edge}=1 targ v({pin}) val={to} {edge}=1
meas tran settle find v({pin}) at={stop}
echo "RESULT job={job} start=$&start delay=$&delay slew=$&slew settle=$&settle"
destroy all
alter @v_hold_on_{pin}[pwl] = [ 0 0 {end} 0 ]
