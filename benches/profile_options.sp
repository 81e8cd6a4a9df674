* Solver options of the profile bench

* The shunt and gmin are those of the other transient benches. A relative tolerance of 3e-4 and a
* maximum step of 5 ns cut the run to under half, and move the periods by about 0.02%.
.option method=gear reltol=3e-4 rshunt=1e12 gmin=1e-11
