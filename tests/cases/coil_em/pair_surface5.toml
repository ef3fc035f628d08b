[run]
solver = "palace"
stackup = "SG13G2_FEM_200um.xml"
conductor_model = "surface"
mesh_edge_um = 5.0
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
pair = 40.4

[[candidate]]
name = "pair"
digest = "fceb579a72811a1b1c1b02f8147609aa66ac4e20ac4b3cb655812e2a97a97a3f"
windings = ["p", "s"]

[[candidate.point]]
frequency_hz = 20000000000.0
l_h = { p = 1.468341e-10, s = 6.401284e-11 }
r_ohm = { p = 0.8129347, s = 0.3864796 }
q = { p = 22.69766, s = 20.81375 }
k = { p-s = 0.31838 }

[[candidate.point]]
frequency_hz = 24000000000.0
l_h = { p = 1.466836e-10, s = 6.378944e-11 }
r_ohm = { p = 0.9247216, s = 0.4352827 }
q = { p = 23.92003, s = 22.09879 }
k = { p-s = 0.3198979 }

[[candidate.point]]
frequency_hz = 28000000000.0
l_h = { p = 1.467285e-10, s = 6.363279e-11 }
r_ohm = { p = 1.029837, s = 0.4798043 }
q = { p = 25.06593, s = 23.33215 }
k = { p-s = 0.3212708 }
