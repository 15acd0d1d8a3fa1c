* Z of sg13g2_ebufn_2 released, small-signal capacitance over the swing
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 0
VTE te_b 0 1.2
VZ z 0 dc 0.1 ac 1
XDUT z a te_b vdd vss sg13g2_ebufn_2

* C = -Im(i(vz)) / (2 pi f) at 1 GHz, at Z = 0.1 V to 1.1 V in 0.1 V steps,
* averaged, for A = 0 and A = 1
.control
set num_threads=1
foreach level 0 1.2
  alter va dc=$level
  let total = 0
  foreach bias 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
    alter vz dc=$bias
    ac lin 1 1e9 1e9
    let total = total - imag(i(vz)) / (2 * pi * 1e9)
  end
  let mean = total / 11
  echo TM ac $level $&mean
end
.endc
.end
