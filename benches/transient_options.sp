* Solver options of the transient benches

* A 1 TOhm shunt on every node, gmin of 1e-11, 1 pF at vref in each bench and a step of at most
* 0.5 ns on each tran line avoid the timestep failures seen at the vref node. A truncation error
* factor of 1 instead of 7 took startup and tempco at tt through the first refresh pulses of range A.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12 gmin=1e-11
