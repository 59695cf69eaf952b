* Capacitor array unit values

* bottom plates and top plate at vss
xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac
vtop top 0 0
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

.control
op
show c : c > unit_caps.txt
.endc

.end
