* Huallo noise_split: each device's noise at rfout at the band edges and centre, circuit as in the rf bench
.include $ROOT/spice/huallo.spice

* supply and control
vdd vdd 0 {vdd}
vpd pdrv 0 0
rpd pdrv pd 1k

* noiseless 50-ohm source, as in the rf bench
vs src 0 dc 0 ac 2
rs src pin 50 noisy=0

* pad model
rpad pin padc 15
cpad padc 0 80f

xdut pin rfout pd vdd 0 huallo

* mixer input
cmix rfout 0 200f
rmix rfout 0 1k noisy=0

.control
set num_threads=1
set numdgt=10
option noinit

op
if v(rfout) < 0.2
  echo "error: bias did not start"
  quit 1
end

* One point with a summary each. The vectors go to files, not the log,
* because signoff would read every 'onoise_... = value' line as a figure.
noise v(rfout) vs lin 1 5.15e9 5.15e9 1
print all > noise_split_5p15.txt
noise v(rfout) vs lin 1 5.5e9 5.5e9 1
print all > noise_split_5p5.txt
noise v(rfout) vs lin 1 5.85e9 5.85e9 1
print all > noise_split_5p85.txt
.endc
.end
