* rejection bench of emi_opamp: common-mode and supply rejection at 1 MHz

* Open loop for the CMRR, closed for DC only through lloop
xopen inp_open inn_open out_open ibias_open vdd vss emi_opamp
lloop out_open inn_open 1k
cground inn_open common 1
vcommon common 0 dc 0 ac 0
vin_open inp_open 0 dc {vcm} ac 1
cload_open out_open 0 {cload}

* Follower for the PSRR, with its own supplies
xfollow inp_follow out_follow out_follow ibias_follow vdd_follow vss_follow emi_opamp
vsupply_follow vdd_follow 0 dc {vdd} ac 1
vground_follow vss_follow 0 dc 0 ac 0
vin_follow inp_follow 0 {vcm}
cload_follow out_follow 0 {cload}

vsupply vdd 0 {vdd}
vground vss 0 0

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref_open ibias_open 0 5u
iref_follow ibias_follow 0 5u

.control
* Run the differential input and the vdd path
ac lin 1 1meg 1meg
let differential = mag(v(out_open))
let vdd_path = mag(v(out_follow))

* Run the common-mode input and the vss path
alter vcommon acmag = 1
alter vsupply_follow acmag = 0
alter vground_follow acmag = 1
ac lin 1 1meg 1meg
let common_mode = mag(v(out_open))
let vss_path = mag(v(out_follow))

* Form the ratios, psrr from the worse supply path
let cmrr_db = db(ac1.differential / common_mode)
let psrr_db = -db(max(ac1.vdd_path, vss_path))
print cmrr_db psrr_db
quit
.endc
.end
