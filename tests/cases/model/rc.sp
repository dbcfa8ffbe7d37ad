rc: known-answer block results for the model's readers
* the model tests run it into a temporary folder and read its raw files
* 1 A into node n, loaded by 1 kOhm, 4 kOhm and 1 pF to ground
.subckt load a b r=1k
r1 a b {r}
.ends load
itest 0 n dc 0 ac 1
xone n 0 load r=1k
xfour n 0 load r=4k
c1 n 0 1p
.control
set num_threads=1
set filetype=ascii
ac dec 1 1e6 1e9
write rc_ac.raw v(n)
noise v(n) itest dec 1 1e6 1e9 1
setplot noise1
write rc_noise.raw
.endc
.end
