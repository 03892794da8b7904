# written by tests/cases/make_opamp_boxes.py --block opamp_fc --seed 3
# boxes drawn by layout/opamp_fc.py with KLayout 0.30.8 on ihp-sg13g2

[[case]]
name = "committed"
width_um = 79.1
height_um = 39.68

[case.params]
w1 = 15.91
l1 = 1.2
w9 = 5.64
l9 = 1.95
w11 = 9.68
l11 = 0.23
w13 = 15.29
l13 = 0.27
w15 = 2.01
l15 = 3.0
w20 = 3.4
l20 = 1.7
w21 = 0.65
l21 = 1.75
w8 = 2.1
l8 = 1.7
n7 = 4
w6 = 1.69
n6 = 4
l6 = 0.18
cc = 21.2
rz = 22.7

[[case]]
name = "hand"
width_um = 79.75
height_um = 39.29

[case.params]
w1 = 4.89
l1 = 1.0
w9 = 11.62
l9 = 2.0
w11 = 18.86
l11 = 0.5
w13 = 3.6
l13 = 0.5
w15 = 1.76
l15 = 2.0
w20 = 3.38
l20 = 2.0
w21 = 0.37
l21 = 2.0
w8 = 3.06
l8 = 3.0
n7 = 4
w6 = 3.92
n6 = 4
l6 = 0.5
cc = 24.3
rz = 23.7

[[case]]
name = "sample-001"
width_um = 93.03
height_um = 50.28

[case.params]
w1 = 5.87
l1 = 3.95
w9 = 4.21
l9 = 1.45
w11 = 19.91
l11 = 0.29
w13 = 12.9
l13 = 0.16
w15 = 10.68
l15 = 1.1
w20 = 3.12
l20 = 1.75
w21 = 1.28
l21 = 3.3
w8 = 6.03
l8 = 4.0
n7 = 10
w6 = 4.56
n6 = 12
l6 = 0.32
cc = 17.9
rz = 9.7

[[case]]
name = "sample-002"
width_um = 91.04
height_um = 43.0

[case.params]
w1 = 11.71
l1 = 2.95
w9 = 1.85
l9 = 2.4
w11 = 3.12
l11 = 0.53
w13 = 12.6
l13 = 0.23
w15 = 7.24
l15 = 2.75
w20 = 0.45
l20 = 2.0
w21 = 2.72
l21 = 2.75
w8 = 7.81
l8 = 3.2
n7 = 9
w6 = 7.95
n6 = 14
l6 = 0.86
cc = 23.3
rz = 8.8

[[case]]
name = "sample-003"
width_um = 72.63
height_um = 47.2

[case.params]
w1 = 8.48
l1 = 1.1
w9 = 2.27
l9 = 0.7
w11 = 20.77
l11 = 0.68
w13 = 5.78
l13 = 1.24
w15 = 7.24
l15 = 1.6
w20 = 2.89
l20 = 2.75
w21 = 3.23
l21 = 2.5
w8 = 5.96
l8 = 3.1
n7 = 6
w6 = 3.94
n6 = 12
l6 = 0.16
cc = 19.1
rz = 10.3

[[case]]
name = "sample-004"
width_um = 95.69
height_um = 37.67

[case.params]
w1 = 15.3
l1 = 2.55
w9 = 3.67
l9 = 2.55
w11 = 9.14
l11 = 0.81
w13 = 6.33
l13 = 0.44
w15 = 2.37
l15 = 1.8
w20 = 3.57
l20 = 3.35
w21 = 0.75
l21 = 2.5
w8 = 1.18
l8 = 3.1
n7 = 5
w6 = 0.7
n6 = 6
l6 = 0.67
cc = 31.6
rz = 23.2

[[case]]
name = "sample-005"
width_um = 65.96
height_um = 37.16

[case.params]
w1 = 3.43
l1 = 0.75
w9 = 2.46
l9 = 1.5
w11 = 14.05
l11 = 0.84
w13 = 10.85
l13 = 0.73
w15 = 1.81
l15 = 1.25
w20 = 0.33
l20 = 0.75
w21 = 0.85
l21 = 3.7
w8 = 0.82
l8 = 1.75
n7 = 9
w6 = 3.48
n6 = 11
l6 = 0.46
cc = 15.9
rz = 4.1

[[case]]
name = "sample-006"
width_um = 93.61
height_um = 40.6

[case.params]
w1 = 7.95
l1 = 2.5
w9 = 8.91
l9 = 0.7
w11 = 15.97
l11 = 1.09
w13 = 9.92
l13 = 1.46
w15 = 8.98
l15 = 2.35
w20 = 3.34
l20 = 3.85
w21 = 0.82
l21 = 3.5
w8 = 3.27
l8 = 3.25
n7 = 6
w6 = 3.58
n6 = 8
l6 = 0.46
cc = 25.3
rz = 17.5

[[case]]
name = "sample-007"
width_um = 79.87
height_um = 49.17

[case.params]
w1 = 12.23
l1 = 2.65
w9 = 1.77
l9 = 2.8
w11 = 17.5
l11 = 0.93
w13 = 0.91
l13 = 1.09
w15 = 3.8
l15 = 0.45
w20 = 3.54
l20 = 2.4
w21 = 2.68
l21 = 2.55
w8 = 7.45
l8 = 2.75
n7 = 7
w6 = 5.51
n6 = 2
l6 = 0.88
cc = 13.5
rz = 3.0

[[case]]
name = "sample-008"
width_um = 92.47
height_um = 38.03

[case.params]
w1 = 8.56
l1 = 2.1
w9 = 10.88
l9 = 1.25
w11 = 13.6
l11 = 0.58
w13 = 7.95
l13 = 0.6
w15 = 7.48
l15 = 2.7
w20 = 2.19
l20 = 1.95
w21 = 1.83
l21 = 2.7
w8 = 1.57
l8 = 0.65
n7 = 5
w6 = 3.67
n6 = 10
l6 = 0.41
cc = 28.7
rz = 15.7

[[case]]
name = "sample-009"
width_um = 77.27
height_um = 42.65

[case.params]
w1 = 5.88
l1 = 2.55
w9 = 5.37
l9 = 2.45
w11 = 18.32
l11 = 0.37
w13 = 2.58
l13 = 0.95
w15 = 7.91
l15 = 2.45
w20 = 1.44
l20 = 3.1
w21 = 1.16
l21 = 0.8
w8 = 3.94
l8 = 1.85
n7 = 10
w6 = 3.27
n6 = 5
l6 = 0.28
cc = 12.8
rz = 29.1

[[case]]
name = "sample-010"
width_um = 74.66
height_um = 43.09

[case.params]
w1 = 4.9
l1 = 2.5
w9 = 5.29
l9 = 1.15
w11 = 14.43
l11 = 0.34
w13 = 13.18
l13 = 1.01
w15 = 3.73
l15 = 1.6
w20 = 1.79
l20 = 3.6
w21 = 1.68
l21 = 3.25
w8 = 4.04
l8 = 3.15
n7 = 7
w6 = 4.79
n6 = 11
l6 = 0.65
cc = 12.9
rz = 23.1

[[case]]
name = "sample-011"
width_um = 80.98
height_um = 48.76

[case.params]
w1 = 4.19
l1 = 1.75
w9 = 1.63
l9 = 1.8
w11 = 21.39
l11 = 1.24
w13 = 11.94
l13 = 0.69
w15 = 1.74
l15 = 2.65
w20 = 2.63
l20 = 3.6
w21 = 1.77
l21 = 3.75
w8 = 3.99
l8 = 1.95
n7 = 4
w6 = 6.52
n6 = 6
l6 = 0.28
cc = 18.2
rz = 4.3

[[case]]
name = "sample-012"
width_um = 84.35
height_um = 35.6

[case.params]
w1 = 1.71
l1 = 3.75
w9 = 5.6
l9 = 1.65
w11 = 2.52
l11 = 0.16
w13 = 10.35
l13 = 0.43
w15 = 4.59
l15 = 1.9
w20 = 1.83
l20 = 1.8
w21 = 3.69
l21 = 0.4
w8 = 5.87
l8 = 3.9
n7 = 9
w6 = 1.04
n6 = 16
l6 = 0.91
cc = 14.9
rz = 19.4

[[case]]
name = "sample-013"
error = "ERROR: ValueError: no choice of drain strips and band order keeps the lanes apart"

[case.params]
w1 = 3.56
l1 = 2.1
w9 = 11.31
l9 = 2.85
w11 = 3.01
l11 = 1.03
w13 = 5.02
l13 = 0.63
w15 = 3.58
l15 = 2.0
w20 = 0.91
l20 = 1.35
w21 = 1.52
l21 = 2.05
w8 = 1.81
l8 = 0.5
n7 = 10
w6 = 6.93
n6 = 11
l6 = 0.64
cc = 13.2
rz = 15.8

[[case]]
name = "sample-014"
width_um = 63.7
height_um = 39.25

[case.params]
w1 = 6.08
l1 = 2.2
w9 = 10.2
l9 = 0.45
w11 = 19.86
l11 = 0.95
w13 = 0.53
l13 = 0.27
w15 = 3.67
l15 = 0.4
w20 = 0.93
l20 = 0.6
w21 = 0.65
l21 = 3.35
w8 = 0.83
l8 = 1.05
n7 = 10
w6 = 3.73
n6 = 4
l6 = 0.53
cc = 13.8
rz = 19.9

[[case]]
name = "sample-015"
width_um = 87.95
height_um = 37.48

[case.params]
w1 = 8.9
l1 = 2.95
w9 = 7.76
l9 = 1.45
w11 = 11.35
l11 = 0.61
w13 = 7.23
l13 = 1.22
w15 = 3.61
l15 = 0.7
w20 = 3.14
l20 = 0.3
w21 = 3.96
l21 = 2.7
w8 = 1.31
l8 = 1.6
n7 = 3
w6 = 4.32
n6 = 9
l6 = 0.9
cc = 28.6
rz = 29.7

[[case]]
name = "sample-016"
width_um = 83.69
height_um = 48.37

[case.params]
w1 = 8.78
l1 = 0.75
w9 = 10.37
l9 = 0.45
w11 = 15.75
l11 = 1.4
w13 = 14.89
l13 = 0.93
w15 = 9.69
l15 = 2.5
w20 = 2.44
l20 = 3.2
w21 = 0.39
l21 = 1.85
w8 = 2.73
l8 = 3.9
n7 = 7
w6 = 7.61
n6 = 11
l6 = 0.22
cc = 22.8
rz = 13.4

[[case]]
name = "sample-149"
width_um = 78.4
height_um = 46.42

[case.params]
w1 = 9.52
l1 = 2.7
w9 = 9.0
l9 = 1.05
w11 = 23.92
l11 = 1.15
w13 = 2.03
l13 = 1.17
w15 = 8.76
l15 = 0.9
w20 = 1.41
l20 = 2.75
w21 = 2.72
l21 = 1.55
w8 = 0.5
l8 = 2.85
n7 = 8
w6 = 0.93
n6 = 14
l6 = 0.2
cc = 20.7
rz = 18.3

[[case]]
name = "sample-123"
width_um = 70.27
height_um = 48.22

[case.params]
w1 = 7.08
l1 = 1.1
w9 = 6.27
l9 = 1.75
w11 = 23.84
l11 = 1.36
w13 = 3.82
l13 = 0.4
w15 = 8.84
l15 = 2.55
w20 = 2.83
l20 = 1.65
w21 = 3.93
l21 = 3.1
w8 = 3.55
l8 = 0.6
n7 = 7
w6 = 7.44
n6 = 14
l6 = 0.5
cc = 13.8
rz = 9.0

[[case]]
name = "sample-184"
width_um = 74.23
height_um = 53.52

[case.params]
w1 = 15.11
l1 = 0.75
w9 = 3.22
l9 = 1.35
w11 = 23.81
l11 = 0.41
w13 = 1.44
l13 = 0.22
w15 = 7.65
l15 = 1.15
w20 = 3.92
l20 = 3.35
w21 = 2.58
l21 = 0.85
w8 = 2.61
l8 = 2.2
n7 = 10
w6 = 5.06
n6 = 4
l6 = 0.51
cc = 24.3
rz = 27.9

[[case]]
name = "sample-119"
width_um = 70.67
height_um = 38.93

[case.params]
w1 = 3.22
l1 = 2.75
w9 = 2.8
l9 = 0.35
w11 = 15.19
l11 = 0.93
w13 = 1.22
l13 = 0.3
w15 = 4.75
l15 = 1.1
w20 = 0.91
l20 = 0.45
w21 = 1.74
l21 = 3.3
w8 = 6.96
l8 = 0.5
n7 = 9
w6 = 7.81
n6 = 16
l6 = 0.62
cc = 13.2
rz = 14.8

[[case]]
name = "sample-117"
width_um = 80.0
height_um = 52.99

[case.params]
w1 = 15.28
l1 = 1.85
w9 = 10.25
l9 = 0.35
w11 = 12.56
l11 = 0.35
w13 = 9.46
l13 = 0.76
w15 = 11.36
l15 = 1.75
w20 = 1.51
l20 = 1.05
w21 = 2.37
l21 = 3.95
w8 = 6.9
l8 = 1.5
n7 = 6
w6 = 7.27
n6 = 16
l6 = 0.8
cc = 18.8
rz = 7.0

[[case]]
name = "sample-194"
width_um = 86.15
height_um = 46.48

[case.params]
w1 = 8.83
l1 = 3.35
w9 = 9.41
l9 = 1.3
w11 = 12.44
l11 = 0.32
w13 = 10.04
l13 = 0.77
w15 = 8.37
l15 = 2.9
w20 = 0.35
l20 = 1.25
w21 = 2.52
l21 = 0.7
w8 = 6.87
l8 = 3.7
n7 = 4
w6 = 7.42
n6 = 15
l6 = 0.99
cc = 15.0
rz = 15.1

[[case]]
name = "sample-167"
width_um = 91.91
height_um = 34.32

[case.params]
w1 = 2.52
l1 = 1.55
w9 = 7.56
l9 = 1.0
w11 = 6.31
l11 = 0.87
w13 = 3.47
l13 = 0.91
w15 = 4.89
l15 = 2.7
w20 = 3.37
l20 = 2.1
w21 = 3.52
l21 = 2.6
w8 = 4.14
l8 = 0.9
n7 = 8
w6 = 2.21
n6 = 8
l6 = 0.53
cc = 30.3
rz = 16.2

[[case]]
name = "sample-046"
width_um = 96.45
height_um = 34.92

[case.params]
w1 = 1.37
l1 = 1.65
w9 = 3.5
l9 = 0.35
w11 = 6.67
l11 = 0.88
w13 = 10.81
l13 = 1.45
w15 = 2.33
l15 = 2.3
w20 = 2.71
l20 = 0.55
w21 = 1.29
l21 = 1.6
w8 = 3.32
l8 = 3.6
n7 = 9
w6 = 0.88
n6 = 7
l6 = 0.72
cc = 30.9
rz = 12.0

[[case]]
name = "sample-092"
width_um = 100.77
height_um = 35.22

[case.params]
w1 = 5.53
l1 = 2.6
w9 = 6.23
l9 = 2.65
w11 = 4.26
l11 = 0.98
w13 = 11.93
l13 = 0.9
w15 = 5.5
l15 = 2.95
w20 = 3.07
l20 = 1.6
w21 = 3.16
l21 = 2.8
w8 = 0.51
l8 = 3.7
n7 = 7
w6 = 2.95
n6 = 16
l6 = 0.31
cc = 31.2
rz = 16.2
