.subckt coil TANKP TANKN VSS

* series branch, split at the centre tap
* 3-turn symmetric spiral on met5, 22 um trace, 2 um space, 234.5 um outside, 1974 um of trace
* modified Wheeler estimate 2.006 nH, trimmed to 2.00 nH differential seen at 2.44 GHz
lp TANKP series_p 0.9933n
ln TANKN series_n 0.9933n

* Section II skin-effect resistance of 987 um per half, length scaled by t/(delta*(1-exp(-t/delta))) = 1.37
* (t = 1.26 um, delta = 1.9 um at 2.44 GHz), then shortened 0.4% to fit Q = 8.0 at tt
rp series_p centre sky130_fd_pr__res_generic_m5 w=22 l=1345
rn series_n centre sky130_fd_pr__res_generic_m5 w=22 l=1345

* oxide, Section II 0.5*l*w*eps_ox/t_ox with 5.37 um of oxide at eps_r 3.9
coxp TANKP substrate_p 139.6f
coxn TANKN substrate_n 139.6f

* substrate, Section II 2/(l*w*Gsub) and 0.5*l*w*Csub
* Gsub 6 S/cm2 and Csub 62 pF/cm2 give the 10 ps relaxation time of 10 ohm-cm silicon, and land near
* the 1.9 nH spirals of Enhanced Parallel-Branch Spiral Inductors, Table 3
rsubp substrate_p VSS 767.6
rsubn substrate_n VSS 767.6
csubp substrate_p VSS 13.46f
csubn substrate_n VSS 13.46f

.ends coil
