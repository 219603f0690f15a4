* the schematic of the pair above, one level of hierarchy
.subckt pair vdd vss inp inn xp xn tail
xs1 vdd vss inp inn xp xn tail half
.ends
