# design for the equation-model test
block = "opamp"
method = "test"
ibias_ua = 10.0
ibias_range_ua = [9.0, 12.0]

[device.M1]
w = 12
l = 2
units = 2

[device.M2]
w = 12
l = 2
units = 2

[device.M3]
w = 2
l = 1
units = 2

[device.M4]
w = 2
l = 1
units = 2

[device.M5]
w = 4
l = 3

[device.M6]
w = 60
l = 0.5
ng = 12

[device.M7]
w = 24
l = 3
ng = 6

[device.M8]
w = 4
l = 3

[device.Rz]
w = 0.5
l = 10

[device.Cc]
w = 20
l = 20
