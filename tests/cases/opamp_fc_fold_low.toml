# written by tests/cases/make_opamp_fc_fold_low.py from designs/opamp_fc.hand.toml
block = "opamp_fc"
method = "test"
note = "hand point with M11 and M12 at 24/8 um and M20 at 1.5/2 um"
ibias_ua = 10.0
ibias_range_ua = [9.0, 12.0]

[device.M1]
kind = "nmos"
w = 4.89
l = 1
ng = 1
units = 2

[device.M2]
kind = "nmos"
w = 4.89
l = 1
ng = 1
units = 2

[device.M5]
kind = "nmos"
w = 3.06
l = 3
ng = 1
units = 1

[device.M9]
kind = "pmos"
w = 11.62
l = 2
ng = 1
units = 3

[device.M10]
kind = "pmos"
w = 11.62
l = 2
ng = 1
units = 3

[device.M11]
kind = "pmos"
w = 24
l = 8
ng = 1
units = 1

[device.M12]
kind = "pmos"
w = 24
l = 8
ng = 1
units = 1

[device.M13]
kind = "nmos"
w = 3.6
l = 0.5
ng = 1
units = 1

[device.M14]
kind = "nmos"
w = 3.6
l = 0.5
ng = 1
units = 1

[device.M15]
kind = "nmos"
w = 1.76
l = 2
ng = 1
units = 2

[device.M16]
kind = "nmos"
w = 1.76
l = 2
ng = 1
units = 2

[device.M17]
kind = "nmos"
w = 3.06
l = 3
ng = 1
units = 1

[device.M18]
kind = "pmos"
w = 11.62
l = 2
ng = 1
units = 2

[device.M19]
kind = "nmos"
w = 3.06
l = 3
ng = 1
units = 1

[device.M20]
kind = "pmos"
w = 1.5
l = 2
ng = 1
units = 1

[device.M21]
kind = "nmos"
w = 0.37
l = 2
ng = 1
units = 1

[device.M22]
kind = "pmos"
w = 11.62
l = 2
ng = 1
units = 1

[device.M6]
kind = "pmos"
w = 15.68
l = 0.5
ng = 4
units = 1

[device.M7]
kind = "nmos"
w = 12.24
l = 3
ng = 4
units = 1

[device.M8]
kind = "nmos"
w = 3.06
l = 3
ng = 1
units = 1

[device.Rz]
kind = "rppd"
w = 0.5
l = 23.7

[device.Cc]
kind = "cmim"
w = 24.3
l = 24.3
