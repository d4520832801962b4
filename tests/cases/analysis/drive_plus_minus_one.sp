* deliberately wrong drive for a test: +1 on inp and -1 on inn from two
* controlled sources, as in the survey of design review R2, so a noise run
* refers to half the differential input
Vin vd 0 dc 0 ac 1
Ep inp cm vd 0 1
En inn cm vd 0 -1
