# written by tests/cases/make_opamp_boxes.py --seed 3
# boxes drawn by layout/opamp.py with KLayout 0.30.8 on ihp-sg13g2

[[case]]
name = "committed"
width_um = 66.57
height_um = 27.48

[case.params]
w1 = 3.63
l1 = 2.55
w3 = 5.7
l3 = 1.15
w8 = 1.68
l8 = 3.95
n7 = 7
w6 = 6.72
n6 = 8
l6 = 0.19
cc = 15.6
rz = 14.1

[[case]]
name = "hand"
width_um = 66.0
height_um = 29.55

[case.params]
w1 = 9.71
l1 = 3.0
w3 = 2.93
l3 = 1.0
w8 = 3.06
l8 = 3.0
n7 = 6
w6 = 4.98
n6 = 11
l6 = 0.5
cc = 23.2
rz = 14.2

[[case]]
name = "sample-001"
width_um = 58.98
height_um = 31.03

[case.params]
w1 = 5.87
l1 = 3.95
w3 = 1.83
l3 = 1.45
w8 = 6.68
l8 = 3.5
n7 = 4
w6 = 6.7
n6 = 2
l6 = 0.73
cc = 18.6
rz = 13.9

[[case]]
name = "sample-002"
width_um = 61.42
height_um = 28.3

[case.params]
w1 = 4.92
l1 = 3.5
w3 = 6.03
l3 = 1.8
w8 = 4.56
l8 = 1.45
n7 = 6
w6 = 7.0
n6 = 4
l6 = 0.79
cc = 21.9
rz = 2.7

[[case]]
name = "sample-003"
width_um = 64.04
height_um = 35.82

[case.params]
w1 = 14.75
l1 = 0.9
w3 = 2.13
l3 = 0.4
w8 = 3.58
l8 = 0.65
n7 = 7
w6 = 5.34
n6 = 11
l6 = 0.62
cc = 30.2
rz = 23.8

[[case]]
name = "sample-004"
width_um = 66.59
height_um = 36.51

[case.params]
w1 = 9.08
l1 = 3.3
w3 = 1.87
l3 = 1.45
w8 = 1.49
l8 = 0.7
n7 = 5
w6 = 5.56
n6 = 5
l6 = 0.46
cc = 29.2
rz = 24.3

[[case]]
name = "sample-005"
width_um = 75.28
height_um = 36.51

[case.params]
w1 = 13.83
l1 = 2.4
w3 = 4.81
l3 = 1.9
w8 = 4.45
l8 = 2.7
n7 = 9
w6 = 6.48
n6 = 5
l6 = 0.56
cc = 29.4
rz = 3.4

[[case]]
name = "sample-006"
width_um = 64.9
height_um = 32.16

[case.params]
w1 = 6.72
l1 = 1.5
w3 = 7.65
l3 = 1.3
w8 = 6.04
l8 = 1.15
n7 = 6
w6 = 6.98
n6 = 15
l6 = 0.86
cc = 18.8
rz = 16.5

[[case]]
name = "sample-007"
width_um = 54.94
height_um = 29.08

[case.params]
w1 = 3.54
l1 = 0.9
w3 = 5.43
l3 = 1.8
w8 = 1.4
l8 = 2.7
n7 = 4
w6 = 4.7
n6 = 16
l6 = 0.32
cc = 12.5
rz = 17.0

[[case]]
name = "sample-008"
width_um = 65.92
height_um = 36.03

[case.params]
w1 = 9.74
l1 = 3.15
w3 = 1.71
l3 = 0.4
w8 = 6.69
l8 = 0.75
n7 = 9
w6 = 7.85
n6 = 11
l6 = 0.55
cc = 26.1
rz = 16.2

[[case]]
name = "sample-009"
width_um = 51.19
height_um = 36.09

[case.params]
w1 = 11.35
l1 = 2.0
w3 = 0.86
l3 = 1.25
w8 = 0.57
l8 = 0.95
n7 = 4
w6 = 6.64
n6 = 10
l6 = 0.17
cc = 17.0
rz = 22.8

[[case]]
name = "sample-010"
width_um = 69.64
height_um = 34.24

[case.params]
w1 = 6.97
l1 = 2.15
w3 = 2.09
l3 = 0.4
w8 = 3.97
l8 = 2.5
n7 = 8
w6 = 1.91
n6 = 16
l6 = 0.61
cc = 21.6
rz = 25.5

[[case]]
name = "sample-011"
width_um = 68.42
height_um = 38.04

[case.params]
w1 = 11.65
l1 = 2.95
w3 = 7.09
l3 = 0.6
w8 = 6.85
l8 = 3.7
n7 = 7
w6 = 4.91
n6 = 12
l6 = 0.43
cc = 19.7
rz = 24.3

[[case]]
name = "sample-012"
width_um = 75.62
height_um = 31.02

[case.params]
w1 = 6.28
l1 = 3.8
w3 = 3.6
l3 = 1.35
w8 = 0.61
l8 = 3.15
n7 = 8
w6 = 0.7
n6 = 8
l6 = 0.91
cc = 27.0
rz = 8.8

[[case]]
name = "sample-013"
width_um = 53.67
height_um = 26.94

[case.params]
w1 = 2.23
l1 = 2.6
w3 = 5.27
l3 = 1.4
w8 = 7.45
l8 = 2.75
n7 = 7
w6 = 5.51
n6 = 2
l6 = 0.88
cc = 13.5
rz = 3.0

[[case]]
name = "sample-014"
width_um = 66.97
height_um = 35.91

[case.params]
w1 = 8.56
l1 = 2.1
w3 = 6.93
l3 = 1.75
w8 = 3.55
l8 = 2.5
n7 = 5
w6 = 4.22
n6 = 4
l6 = 0.53
cc = 31.4
rz = 20.9

[[case]]
name = "sample-015"
width_um = 66.49
height_um = 32.72

[case.params]
w1 = 13.19
l1 = 2.15
w3 = 3.57
l3 = 1.5
w8 = 1.57
l8 = 0.65
n7 = 5
w6 = 3.67
n6 = 10
l6 = 0.41
cc = 28.7
rz = 15.7

[[case]]
name = "sample-016"
width_um = 67.25
height_um = 33.22

[case.params]
w1 = 5.88
l1 = 2.55
w3 = 2.41
l3 = 1.65
w8 = 7.15
l8 = 1.1
n7 = 4
w6 = 6.65
n6 = 7
l6 = 0.55
cc = 29.2
rz = 13.4

[[case]]
name = "sample-021"
width_um = 58.5
height_um = 36.83

[case.params]
w1 = 14.57
l1 = 3.8
w3 = 3.45
l3 = 2.0
w8 = 3.99
l8 = 1.95
n7 = 4
w6 = 6.52
n6 = 6
l6 = 0.28
cc = 18.2
rz = 4.3

[[case]]
name = "sample-048"
width_um = 67.25
height_um = 34.81

[case.params]
w1 = 3.19
l1 = 2.65
w3 = 7.38
l3 = 2.0
w8 = 5.88
l8 = 1.2
n7 = 10
w6 = 5.7
n6 = 7
l6 = 0.2
cc = 30.3
rz = 17.0

[[case]]
name = "sample-051"
width_um = 67.6
height_um = 27.5

[case.params]
w1 = 3.19
l1 = 1.65
w3 = 6.17
l3 = 2.0
w8 = 6.39
l8 = 3.0
n7 = 8
w6 = 1.52
n6 = 6
l6 = 0.47
cc = 21.8
rz = 4.7

[[case]]
name = "sample-145"
width_um = 71.29
height_um = 33.08

[case.params]
w1 = 11.32
l1 = 3.2
w3 = 4.9
l3 = 1.1
w8 = 3.52
l8 = 3.95
n7 = 7
w6 = 6.49
n6 = 16
l6 = 0.62
cc = 15.9
rz = 4.3

[[case]]
name = "sample-092"
width_um = 74.55
height_um = 36.2

[case.params]
w1 = 13.35
l1 = 3.95
w3 = 1.46
l3 = 1.7
w8 = 3.69
l8 = 2.15
n7 = 6
w6 = 7.38
n6 = 14
l6 = 0.76
cc = 22.7
rz = 15.3

[[case]]
name = "sample-075"
width_um = 56.4
height_um = 40.03

[case.params]
w1 = 10.56
l1 = 1.05
w3 = 7.58
l3 = 0.6
w8 = 3.77
l8 = 2.0
n7 = 3
w6 = 6.76
n6 = 15
l6 = 0.19
cc = 23.5
rz = 25.8
