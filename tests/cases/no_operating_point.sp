current source with no real operating point
.options {{ limits }}
R1 a 0 1k
B1 a 0 I = v(a)*v(a) + 1
.end
