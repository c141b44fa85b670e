# Six sites, a jumper on track 3 and a line of the macro over track 4
name = "urf_demo_1"
expression = "Y=~(A&B&C);"
nmos_width = 0.74
pmos_width = 1.12
max_sites = 6
reserved_tracks = [4]
