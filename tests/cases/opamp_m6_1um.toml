# committed design with M6 at 1 um, widened to keep gm/ID 14 at 60 uA
block = "opamp"
method = "test"
ibias_ua = 10.0
ibias_range_ua = [9.0, 12.0]

[device.M1]
kind = "nmos"
w = 9.71
l = 3
ng = 1
units = 2

[device.M2]
kind = "nmos"
w = 9.71
l = 3
ng = 1
units = 2

[device.M3]
kind = "pmos"
w = 2.93
l = 1
ng = 1
units = 2

[device.M4]
kind = "pmos"
w = 2.93
l = 1
ng = 1
units = 2

[device.M5]
kind = "nmos"
w = 3.06
l = 3
ng = 1
units = 1

[device.M6]
kind = "pmos"
w = 104.79
l = 1
ng = 21
units = 1

[device.M7]
kind = "nmos"
w = 18.36
l = 3
ng = 6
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
l = 14.2

[device.Cc]
kind = "cmim"
w = 23.2
l = 23.2
