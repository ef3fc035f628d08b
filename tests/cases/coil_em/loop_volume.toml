[run]
solver = "palace"
stackup = "SG13G2_FEM_200um.xml"
conductor_model = "volume"
mesh_edge_um = 1.0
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
loop = 244.8

[[candidate]]
name = "loop"
digest = "dffd5b5308c07fe9456070252f04ea8bd367cba25aa08d1bb53937d1af46dcd2"
windings = ["p"]

[[candidate.point]]
frequency_hz = 20000000000.0
l_h = { p = 1.551966e-10 }
r_ohm = { p = 0.8647067 }
q = { p = 22.55398 }
k = {}

[[candidate.point]]
frequency_hz = 24000000000.0
l_h = { p = 1.551544e-10 }
r_ohm = { p = 0.9551138 }
q = { p = 24.49628 }
k = {}

[[candidate.point]]
frequency_hz = 28000000000.0
l_h = { p = 1.553027e-10 }
r_ohm = { p = 1.041967 }
q = { p = 26.22183 }
k = {}
