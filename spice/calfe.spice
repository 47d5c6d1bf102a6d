* calfe: calibration front end
.subckt calfe vref ib cal_en cal_rst cmp vcm vfb fb vdd vss
xvi vref ib cal_en fb vfb g pb nb en_b vdd vss calfe_vi
xramp g vref nb cal_rst ramp vdd vss calfe_ramp
xdiv vref vth vcm vss calfe_div
xcmp ramp vth pb en_b cmp vdd vss calfe_cmp
.ends
