* Huallo currents: every npn13G2's currents at the operating point, for the layout's paths
.include $ROOT/spice/huallo.spice

vdd vdd 0 {vdd}
vpd pdrv 0 0
rpd pdrv pd 1k

rs pin 0 50
rpad pin padc 15
cpad padc 0 80f
xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k

.control
set num_threads=1
op
if v(rfout) < 0.2
  echo "error: bias did not start"
  quit 1
end
print v(rfout) i(vdd)
show q : ic ie
.endc
.end
