* two small cells for the noise check
.subckt sampler_part yp inputp vss spl_h spl_hb
xsamplep yp spl_h inputp vss sg13_hv_nmos w=24u l=0.6u ng=2
xdummyp yp spl_hb yp vss sg13_hv_nmos w=18u l=0.6u ng=2
chold yp vss 4p
.ends sampler_part
.subckt generator_part vex sample_mid exs vss
x81 vex sample_mid vss rppd w=1u l=12u
.ends generator_part
