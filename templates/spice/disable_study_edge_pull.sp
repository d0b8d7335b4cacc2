* point {job}: {title}
option temp={temp}
{loads}
{levels}
* the output sits at its driven rail, and a pull to the other rail is connected when the input crosses its threshold
alter r_pull_{pin} = {pull_ohms}
alter v_pull_{pin} dc={far}
alter @v_pull_on_{pin}[pwl] = [ 0 0 {half} 0 {half_after} 1 {end} 1 ]
tran {step} {end} 0 {max_step}
meas tran delay trig v({related}) val={input} {input_edge}=1 targ v({pin}) val={moved} {edge}=1
echo "RESULT job={job} delay=$&delay"
destroy all
alter @v_pull_on_{pin}[pwl] = [ 0 0 {end} 0 ]
alter r_pull_{pin} = {default_ohms}
