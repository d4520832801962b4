* a deck that ngspice cannot finish
R1 a 0 1k
.control
source no_such_file.sp
quit 1
.endc
.end
