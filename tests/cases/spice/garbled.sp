* figures that a reader must refuse
R1 a 0 1k
V1 a 0 1
.control
op
echo "good = 1.5"
echo "garbled = 1.5.5"
echo "twice = 1"
echo "twice = 2"
echo "endless = inf"
.endc
.end
