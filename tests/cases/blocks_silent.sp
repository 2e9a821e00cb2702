* bench that runs and prints no figure
Vsupply a 0 0.7
Rload a 0 1k
.control
set num_threads=1
op
echo "supply current follows"
.endc
