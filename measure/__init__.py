# Measurements on ngspice results
