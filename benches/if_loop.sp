IF loop probe
v1 a 0 1
r1 a 0 1k
.control
op
echo "pm_deg = 0"
.endc
.end
