* ------------------------------------------------------------------------------
* sources.inc -- bench sources with real impedance and edges
* ------------------------------------------------------------------------------

* 50 ohm RF source; the open-circuit peak is twice the matched one
.subckt kerpa_rf_source OUT VSS pin_dbm=0 freq=2.44e9 delay=0
.param vopen = {2 * sqrt(2 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
vsig  drive VSS  sin(0 {vopen} {freq} {delay})
rsrc  drive OUT  50
.ends kerpa_rf_source

* logic level step through 200 ohm with 0.5 ns edges
.subckt kerpa_step OUT VSS at=100n level=1.2
vstep drive VSS  pwl(0 0 {at} 0 {at + 0.5n} {level})
rsrc  drive OUT  200
.ends kerpa_step

* 32 MHz clock through 200 ohm with 0.5 ns edges
.subckt kerpa_clock OUT VSS level=1.2 phase=3n
vclock drive VSS pulse(0 {level} {phase} 0.5n 0.5n 15.125n 31.25n)
rsrc   drive OUT  200
.ends kerpa_clock

* static control level into a kit buffer, as a sequencer output would
.subckt kerpa_level OUT VDD VSS level=1.2
vlevel drive VSS {level}
xbuf   OUT drive VDD VSS  sg13g2_buf_2
.ends kerpa_level

* 50 ohm small-signal source for AC runs
.subckt kerpa_ac_source OUT VSS
vsig  drive VSS  dc 0 ac 1
rsrc  drive OUT  50
.ends kerpa_ac_source
