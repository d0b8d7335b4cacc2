* point {job}: Id against |Vgs| from 0 to {stop} V at |Vds| = {drain} V and Vbs = 0, at {celsius} C
option temp={celsius}
dc vgate 0 {stop} {step}
let vga = abs(v(gate))
{lets}
echo "RESULT job={job} {values}"
destroy all
