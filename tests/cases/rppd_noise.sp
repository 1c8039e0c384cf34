* one rppd resistor carrying 100 uA, noise at 100 Hz
Ibias 0 top 100u
Xr top 0 0 rppd w=2u l=20u
Vdummy drive 0 dc 0 ac 1
Rdrive drive top 1e12
.control
set num_threads=1
op
print v(top)
noise v(top) vdummy lin 1 100 100 1
setplot noise1
print onoise_spectrum
.endc
.end
