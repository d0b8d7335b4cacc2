* point {job}: every device with |Vgs| = |Vds| = {vdd} V and Vbs = 0
alter vsupply dc={vdd}
op
{lets}
echo "RESULT job={job} {values}"
destroy all
