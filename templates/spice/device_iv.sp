* valley-temp device sweeps {session}: {model} at the cells' output sizes, process {process}
{models}
vsupply supply 0 {vdd}
vgate gate 0 0
{devices}
.option {options}
.control
echo "VALLEY loaded"
{points}
quit
.endc
.end
