* $title
.option seed=$seed
$models
$cell
.temp $temp
.option method=gear trtol=0.15 chgtol=1e-16
vsupply vdd 0 $vdd
vin in 0 pwl($first_wave)
$instance
$loads
.control
tran 1p $stop 0 10p
meas tran delay_first trig v(in) val=$first_in_level $first_in=1 targ v($output) val=$first_out_level $first_out=1
alter @vin[pwl] = [ $second_wave ]
tran 1p $stop 0 10p
meas tran delay_second trig v(in) val=$second_in_level $second_in=1 targ v($output) val=$second_out_level $second_out=1
.endc
.end
