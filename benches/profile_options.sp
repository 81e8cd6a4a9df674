* Solver options of the profile bench

* The shunt and gmin are those of the other transient benches. A relative tolerance of 3e-4, with
* the 5 ns maximum step of the tran line, needs half the Newton iterations of the shared options
* over the first 6 us at tt and moves every period by about 0.02%. Looser settings (reltol 1e-3, or
* 3e-4 with chgtol raised to 3e-14) stopped with "Timestep too small" 4 to 6 ns before a clk_out
* edge, at a comparator trip. trtol stays at its default, because 1, 7 and 50 gave the same steps.
.option method=gear reltol=3e-4 rshunt=1e12 gmin=1e-11
