* Converter supply, clock and enable

* supply
vsupply vdd 0 {vdd}

* clock generator with 2 ns edges behind 1 kohm
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n {tclock})
rclock clock_source clk 1k

* enable at an arbitrary clock phase
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source en 1k

* decimator input as load
cdecimator bs 0 5f

.include benches/converter_options.inc
