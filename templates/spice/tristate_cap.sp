* valley-temp three-state output capacitance session {session}: {cell} {pin} with its driver off, process {process}
{models}
.include "{netlist}"
xdut {nodes} {cell}
{sources}
.option {options}
.control
echo "VALLEY loaded"
{points}
quit
.endc
.end
