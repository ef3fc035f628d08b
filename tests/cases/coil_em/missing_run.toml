# loop_surface.toml with one fault: no [run] table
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
frequency_hz = 28000000000.0
l_h = { p = 1.543752e-10 }
r_ohm = { p = 0.846313 }
q = { p = 32.09109 }
k = {}
