* bridge_fe without its subcircuit line
R1 EXC SENSE 1k
.ends bridge_fe
