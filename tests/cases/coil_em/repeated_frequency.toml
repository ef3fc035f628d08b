# loop_surface.toml with one fault: the 28 GHz point listed as 24 GHz
[run]
solver = "palace"
stackup = "SG13G2_FEM_200um.xml"
conductor_model = "surface"
mesh_edge_um = 2.0
order = 2
ground = "pec_boundary_at_backside"
margin_um = 100.0
port_z0_ohm = 50.0
frequencies_hz = [20000000000.0, 24000000000.0, 28000000000.0]
processes = 6

[run.versions]
palace_solver = "0.18.1.post5"
gds2palace = "0.9.2"
gmsh = "4.15.2"
scikit_rf = "2.3.0"

[run.run_time_s]
loop = 39.8

[[candidate]]
name = "loop"
digest = "dffd5b5308c07fe9456070252f04ea8bd367cba25aa08d1bb53937d1af46dcd2"
windings = ["p"]

[[candidate.point]]
frequency_hz = 20000000000.0
l_h = { p = 1.542337e-10 }
r_ohm = { p = 0.674174 }
q = { p = 28.74863 }
k = {}

[[candidate.point]]
frequency_hz = 24000000000.0
l_h = { p = 1.54215e-10 }
r_ohm = { p = 0.7630946 }
q = { p = 30.47469 }
k = {}

[[candidate.point]]
frequency_hz = 24000000000.0
l_h = { p = 1.543752e-10 }
r_ohm = { p = 0.846313 }
q = { p = 32.09109 }
k = {}
