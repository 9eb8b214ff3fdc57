.. Written by tools/codes_table.py from a `make codes` run; not edited by hand.

tt, fast range
~~~~~~~~~~~~~~

.. list-table:: Settling to 0.2 % in us, transistors and model, and the model's error
   :header-rows: 1

   * - code
     - V
     - from 0.3 V
     - model
     - error %
     - from 2.7 V
     - model
     - error %
   * - 0
     - 2.7000
     - 5.51
     - 6.04
     - +9.7
     - 
     - 
     - 
   * - 1
     - 2.4250
     - 4.90
     - 5.82
     - +18.8
     - 11.01
     - 11.62
     - +5.5
   * - 2
     - 2.3750
     - 8.03
     - 8.07
     - +0.5
     - 8.66
     - 8.89
     - +2.6
   * - 3
     - 2.3250
     - 8.22
     - 8.24
     - +0.2
     - 8.84
     - 8.99
     - +1.6
   * - 4
     - 2.2750
     - 5.31
     - 9.42
     - +77.6
     - 11.50
     - 12.01
     - +4.5
   * - 5
     - 2.2250
     - 8.50
     - 8.50
     - -0.0
     - 9.07
     - 9.16
     - +1.0
   * - 6
     - 2.1750
     - 9.16
     - 9.16
     - -0.0
     - 9.59
     - 9.73
     - +1.4
   * - 7
     - 2.1250
     - 8.40
     - 8.39
     - -0.1
     - 8.76
     - 8.93
     - +2.0
   * - 8
     - 2.0750
     - 5.38
     - 6.03
     - +12.1
     - 10.41
     - 10.89
     - +4.6
   * - 9
     - 2.0500
     - 7.31
     - 7.28
     - -0.4
     - 10.97
     - 11.33
     - +3.3
   * - 10
     - 2.0250
     - 8.12
     - 8.10
     - -0.3
     - 8.39
     - 8.52
     - +1.5
   * - 11
     - 2.0000
     - 8.45
     - 8.42
     - -0.4
     - 8.75
     - 8.81
     - +0.7
   * - 12
     - 1.9750
     - 8.30
     - 8.26
     - -0.5
     - 8.63
     - 8.65
     - +0.2
   * - 13
     - 1.9500
     - 7.60
     - 7.56
     - -0.5
     - 10.85
     - 7.97
     - -26.6
   * - 14
     - 1.9250
     - 5.70
     - 9.12
     - +59.9
     - 10.69
     - 10.75
     - +0.6
   * - 15
     - 1.9000
     - 7.57
     - 7.53
     - -0.5
     - 10.86
     - 7.89
     - -27.4
   * - 16
     - 1.8750
     - 8.25
     - 8.19
     - -0.8
     - 8.50
     - 8.48
     - -0.2
   * - 17
     - 1.8500
     - 8.39
     - 8.32
     - -0.8
     - 8.55
     - 8.57
     - +0.2
   * - 18
     - 1.8250
     - 8.06
     - 7.98
     - -1.1
     - 8.15
     - 8.21
     - +0.7
   * - 19
     - 1.8000
     - 7.23
     - 9.96
     - +37.8
     - 10.99
     - 11.23
     - +2.2
   * - 20
     - 1.7750
     - 8.45
     - 9.73
     - +15.2
     - 10.13
     - 10.49
     - +3.5
   * - 21
     - 1.7500
     - 7.57
     - 10.33
     - +36.4
     - 11.11
     - 11.45
     - +3.1
   * - 22
     - 1.7250
     - 8.77
     - 8.69
     - -0.9
     - 8.82
     - 8.85
     - +0.4
   * - 23
     - 1.7000
     - 9.66
     - 9.63
     - -0.4
     - 9.71
     - 9.76
     - +0.6
   * - 24
     - 1.6750
     - 10.25
     - 10.26
     - +0.1
     - 10.30
     - 10.38
     - +0.7
   * - 25
     - 1.6500
     - 10.59
     - 10.63
     - +0.3
     - 10.67
     - 10.74
     - +0.6
   * - 26
     - 1.6250
     - 10.71
     - 10.78
     - +0.7
     - 10.80
     - 10.87
     - +0.6
   * - 27
     - 1.6000
     - 10.61
     - 10.71
     - +0.9
     - 10.73
     - 10.78
     - +0.5
   * - 28
     - 1.5750
     - 10.27
     - 10.40
     - +1.3
     - 10.41
     - 10.45
     - +0.4
   * - 29
     - 1.5500
     - 9.66
     - 9.82
     - +1.6
     - 9.83
     - 9.86
     - +0.3
   * - 30
     - 1.5250
     - 11.94
     - 12.38
     - +3.6
     - 8.94
     - 12.52
     - +40.1
   * - 31
     - 1.5000
     - 12.03
     - 12.55
     - +4.3
     - 12.03
     - 12.55
     - +4.3
   * - 32
     - 1.4750
     - 10.79
     - 11.38
     - +5.5
     - 10.34
     - 11.33
     - +9.5
   * - 33
     - 1.4500
     - 12.07
     - 12.62
     - +4.6
     - 11.93
     - 12.50
     - +4.7
   * - 34
     - 1.4250
     - 12.18
     - 12.63
     - +3.7
     - 8.94
     - 12.13
     - +35.6
   * - 35
     - 1.4000
     - 9.66
     - 9.90
     - +2.5
     - 9.80
     - 9.84
     - +0.4
   * - 36
     - 1.3750
     - 10.21
     - 10.46
     - +2.5
     - 10.32
     - 10.38
     - +0.5
   * - 37
     - 1.3500
     - 10.46
     - 10.73
     - +2.5
     - 10.57
     - 10.62
     - +0.5
   * - 38
     - 1.3250
     - 10.46
     - 10.73
     - +2.6
     - 10.54
     - 10.60
     - +0.6
   * - 39
     - 1.3000
     - 10.19
     - 10.46
     - +2.6
     - 10.27
     - 10.31
     - +0.4
   * - 40
     - 1.2750
     - 9.65
     - 9.91
     - +2.7
     - 9.71
     - 9.74
     - +0.3
   * - 41
     - 1.2500
     - 8.80
     - 9.05
     - +2.9
     - 8.85
     - 8.85
     - +0.0
   * - 42
     - 1.2250
     - 11.74
     - 12.28
     - +4.6
     - 7.64
     - 11.27
     - +47.5
   * - 43
     - 1.2000
     - 10.68
     - 11.29
     - +5.7
     - 8.84
     - 10.41
     - +17.7
   * - 44
     - 1.1750
     - 11.63
     - 12.16
     - +4.5
     - 10.50
     - 11.07
     - +5.4
   * - 45
     - 1.1500
     - 11.73
     - 12.12
     - +3.3
     - 8.13
     - 8.16
     - +0.3
   * - 46
     - 1.1250
     - 8.62
     - 8.78
     - +1.9
     - 8.46
     - 8.49
     - +0.4
   * - 47
     - 1.1000
     - 8.56
     - 8.69
     - +1.5
     - 8.32
     - 8.34
     - +0.3
   * - 48
     - 1.0750
     - 11.66
     - 11.66
     - -0.0
     - 7.61
     - 7.67
     - +0.8
   * - 49
     - 1.0500
     - 11.21
     - 11.44
     - +2.1
     - 8.34
     - 9.81
     - +17.7
   * - 50
     - 1.0250
     - 11.72
     - 11.64
     - -0.7
     - 7.65
     - 7.69
     - +0.5
   * - 51
     - 1.0000
     - 8.69
     - 8.84
     - +1.7
     - 8.35
     - 8.37
     - +0.2
   * - 52
     - 0.9750
     - 8.81
     - 9.00
     - +2.1
     - 8.50
     - 8.54
     - +0.5
   * - 53
     - 0.9500
     - 11.64
     - 11.81
     - +1.5
     - 8.21
     - 8.21
     - +0.1
   * - 54
     - 0.9250
     - 11.72
     - 12.24
     - +4.4
     - 7.33
     - 7.37
     - +0.5
   * - 55
     - 0.9000
     - 10.95
     - 11.56
     - +5.5
     - 4.95
     - 9.09
     - +83.8
   * - 56
     - 0.8500
     - 11.76
     - 9.13
     - -22.4
     - 8.44
     - 8.49
     - +0.6
   * - 57
     - 0.8000
     - 9.71
     - 9.96
     - +2.6
     - 9.25
     - 9.29
     - +0.5
   * - 58
     - 0.7500
     - 12.76
     - 12.78
     - +0.1
     - 8.56
     - 8.60
     - +0.5
   * - 59
     - 0.7000
     - 12.21
     - 12.79
     - +4.8
     - 8.46
     - 9.92
     - +17.3
   * - 60
     - 0.6500
     - 12.70
     - 12.88
     - +1.4
     - 8.31
     - 8.35
     - +0.5
   * - 61
     - 0.6000
     - 12.31
     - 12.70
     - +3.2
     - 8.14
     - 8.19
     - +0.6
   * - 62
     - 0.5500
     - 11.75
     - 12.28
     - +4.5
     - 4.42
     - 5.96
     - +34.8
   * - 63
     - 0.3000
     - 
     - 
     - 
     - 5.44
     - 6.24
     - +14.7

tt, low-power range
~~~~~~~~~~~~~~~~~~~

.. list-table:: Settling to 0.2 % in us, transistors and model, and the model's error
   :header-rows: 1

   * - code
     - V
     - from 0.3 V
     - model
     - error %
     - from 2.7 V
     - model
     - error %
   * - 0
     - 2.7000
     - 7.30
     - 5.63
     - -22.9
     - 
     - 
     - 
   * - 1
     - 2.4250
     - 6.57
     - 9.55
     - +45.5
     - 12.14
     - 13.36
     - +10.1
   * - 2
     - 2.3750
     - 11.32
     - 11.84
     - +4.6
     - 13.37
     - 14.42
     - +7.8
   * - 3
     - 2.3250
     - 11.71
     - 12.00
     - +2.4
     - 13.79
     - 14.35
     - +4.1
   * - 4
     - 2.2750
     - 7.44
     - 9.86
     - +32.5
     - 12.02
     - 12.33
     - +2.6
   * - 5
     - 2.2250
     - 12.09
     - 12.25
     - +1.4
     - 13.92
     - 14.19
     - +1.9
   * - 6
     - 2.1750
     - 12.74
     - 12.94
     - +1.6
     - 14.07
     - 14.56
     - +3.5
   * - 7
     - 2.1250
     - 11.87
     - 12.14
     - +2.3
     - 12.94
     - 13.63
     - +5.4
   * - 8
     - 2.0750
     - 7.03
     - 9.96
     - +41.6
     - 10.84
     - 11.43
     - +5.5
   * - 9
     - 2.0500
     - 10.51
     - 11.00
     - +4.7
     - 11.63
     - 12.26
     - +5.4
   * - 10
     - 2.0250
     - 11.58
     - 11.86
     - +2.4
     - 12.40
     - 12.98
     - +4.7
   * - 11
     - 2.0000
     - 11.99
     - 12.17
     - +1.5
     - 12.88
     - 13.23
     - +2.7
   * - 12
     - 1.9750
     - 11.92
     - 12.01
     - +0.8
     - 12.91
     - 13.06
     - +1.1
   * - 13
     - 1.9500
     - 11.17
     - 11.36
     - +1.7
     - 12.43
     - 12.44
     - +0.1
   * - 14
     - 1.9250
     - 7.79
     - 10.09
     - +29.4
     - 11.15
     - 11.22
     - +0.7
   * - 15
     - 1.9000
     - 11.13
     - 11.29
     - +1.4
     - 12.24
     - 12.21
     - -0.2
   * - 16
     - 1.8750
     - 11.83
     - 11.88
     - +0.4
     - 12.59
     - 12.64
     - +0.4
   * - 17
     - 1.8500
     - 11.90
     - 11.99
     - +0.7
     - 12.46
     - 12.64
     - +1.5
   * - 18
     - 1.8250
     - 11.48
     - 11.64
     - +1.4
     - 11.88
     - 12.23
     - +2.9
   * - 19
     - 1.8000
     - 10.53
     - 10.77
     - +2.3
     - 10.91
     - 11.32
     - +3.8
   * - 20
     - 1.7750
     - 7.19
     - 9.88
     - +37.3
     - 9.88
     - 10.35
     - +4.8
   * - 21
     - 1.7500
     - 11.04
     - 11.15
     - +1.0
     - 11.24
     - 11.63
     - +3.5
   * - 22
     - 1.7250
     - 12.37
     - 12.46
     - +0.7
     - 12.50
     - 12.88
     - +3.0
   * - 23
     - 1.7000
     - 13.34
     - 13.46
     - +0.9
     - 13.48
     - 13.83
     - +2.6
   * - 24
     - 1.6750
     - 14.02
     - 14.17
     - +1.1
     - 14.17
     - 14.49
     - +2.3
   * - 25
     - 1.6500
     - 14.43
     - 14.61
     - +1.2
     - 14.62
     - 14.89
     - +1.9
   * - 26
     - 1.6250
     - 14.58
     - 14.79
     - +1.4
     - 14.80
     - 15.02
     - +1.5
   * - 27
     - 1.6000
     - 14.48
     - 14.72
     - +1.7
     - 14.74
     - 14.91
     - +1.2
   * - 28
     - 1.5750
     - 14.10
     - 14.38
     - +2.0
     - 14.39
     - 14.53
     - +1.0
   * - 29
     - 1.5500
     - 13.44
     - 13.77
     - +2.5
     - 13.78
     - 13.87
     - +0.7
   * - 30
     - 1.5250
     - 12.46
     - 12.87
     - +3.3
     - 12.83
     - 12.91
     - +0.6
   * - 31
     - 1.5000
     - 16.78
     - 11.64
     - -30.7
     - 11.49
     - 11.64
     - +1.3
   * - 32
     - 1.4750
     - 15.21
     - 16.85
     - +10.8
     - 13.93
     - 16.65
     - +19.6
   * - 33
     - 1.4500
     - 16.90
     - 11.76
     - -30.4
     - 11.47
     - 11.67
     - +1.8
   * - 34
     - 1.4250
     - 12.56
     - 13.05
     - +3.9
     - 12.78
     - 12.91
     - +1.0
   * - 35
     - 1.4000
     - 13.49
     - 13.99
     - +3.7
     - 13.67
     - 13.79
     - +0.9
   * - 36
     - 1.3750
     - 14.07
     - 14.60
     - +3.8
     - 14.20
     - 14.36
     - +1.2
   * - 37
     - 1.3500
     - 14.34
     - 14.91
     - +4.0
     - 14.43
     - 14.61
     - +1.3
   * - 38
     - 1.3250
     - 14.30
     - 14.92
     - +4.3
     - 14.35
     - 14.57
     - +1.5
   * - 39
     - 1.3000
     - 13.98
     - 14.65
     - +4.8
     - 14.00
     - 14.24
     - +1.7
   * - 40
     - 1.2750
     - 13.35
     - 14.07
     - +5.4
     - 13.33
     - 13.60
     - +2.0
   * - 41
     - 1.2500
     - 12.42
     - 13.18
     - +6.1
     - 12.36
     - 12.65
     - +2.3
   * - 42
     - 1.2250
     - 11.22
     - 11.94
     - +6.4
     - 10.87
     - 11.39
     - +4.7
   * - 43
     - 1.2000
     - 9.89
     - 10.76
     - +8.7
     - 6.23
     - 10.22
     - +64.1
   * - 44
     - 1.1750
     - 10.95
     - 11.67
     - +6.6
     - 10.44
     - 11.04
     - +5.8
   * - 45
     - 1.1500
     - 11.92
     - 12.62
     - +5.9
     - 11.53
     - 11.90
     - +3.2
   * - 46
     - 1.1250
     - 12.52
     - 12.98
     - +3.7
     - 11.91
     - 12.19
     - +2.3
   * - 47
     - 1.1000
     - 12.62
     - 12.92
     - +2.4
     - 11.76
     - 12.02
     - +2.2
   * - 48
     - 1.0750
     - 12.25
     - 12.43
     - +1.5
     - 10.96
     - 11.37
     - +3.8
   * - 49
     - 1.0500
     - 11.16
     - 11.41
     - +2.2
     - 6.50
     - 10.20
     - +56.9
   * - 50
     - 1.0250
     - 12.41
     - 12.62
     - +1.7
     - 10.93
     - 11.40
     - +4.3
   * - 51
     - 1.0000
     - 12.95
     - 13.27
     - +2.5
     - 11.81
     - 12.07
     - +2.2
   * - 52
     - 0.9750
     - 12.92
     - 13.48
     - +4.4
     - 11.92
     - 12.25
     - +2.8
   * - 53
     - 0.9500
     - 12.44
     - 13.24
     - +6.5
     - 11.54
     - 11.97
     - +3.7
   * - 54
     - 0.9250
     - 11.57
     - 12.39
     - +7.1
     - 10.16
     - 11.04
     - +8.6
   * - 55
     - 0.9000
     - 10.74
     - 11.44
     - +6.5
     - 5.75
     - 9.97
     - +73.4
   * - 56
     - 0.8500
     - 12.99
     - 13.92
     - +7.1
     - 11.81
     - 12.25
     - +3.7
   * - 57
     - 0.8000
     - 14.30
     - 14.95
     - +4.5
     - 12.74
     - 13.03
     - +2.3
   * - 58
     - 0.7500
     - 14.27
     - 14.60
     - +2.3
     - 12.06
     - 12.30
     - +2.0
   * - 59
     - 0.7000
     - 12.51
     - 12.80
     - +2.4
     - 6.17
     - 10.01
     - +62.2
   * - 60
     - 0.6500
     - 14.43
     - 15.11
     - +4.7
     - 11.79
     - 12.16
     - +3.2
   * - 61
     - 0.6000
     - 14.14
     - 15.49
     - +9.5
     - 11.41
     - 12.11
     - +6.1
   * - 62
     - 0.5500
     - 13.30
     - 14.83
     - +11.5
     - 5.16
     - 9.57
     - +85.4
   * - 63
     - 0.3000
     - 
     - 
     - 
     - 7.57
     - 5.42
     - -28.4

ss_hot, fast range
~~~~~~~~~~~~~~~~~~

.. list-table:: Settling to 0.2 % in us, transistors and model, and the model's error
   :header-rows: 1

   * - code
     - V
     - from 0.3 V
     - model
     - error %
     - from 2.7 V
     - model
     - error %
   * - 0
     - 2.7000
     - 7.06
     - 7.83
     - +10.9
     - 
     - 
     - 
   * - 1
     - 2.4250
     - 6.29
     - 7.52
     - +19.5
     - 14.31
     - 15.24
     - +6.5
   * - 2
     - 2.3750
     - 10.54
     - 10.57
     - +0.3
     - 11.34
     - 11.70
     - +3.1
   * - 3
     - 2.3250
     - 10.82
     - 10.82
     - +0.0
     - 11.59
     - 11.85
     - +2.2
   * - 4
     - 2.2750
     - 6.94
     - 12.22
     - +76.1
     - 14.93
     - 15.82
     - +5.9
   * - 5
     - 2.2250
     - 11.23
     - 11.20
     - -0.3
     - 11.89
     - 12.10
     - +1.7
   * - 6
     - 2.1750
     - 12.13
     - 12.11
     - -0.1
     - 12.60
     - 12.89
     - +2.3
   * - 7
     - 2.1250
     - 11.09
     - 11.08
     - -0.1
     - 11.50
     - 11.82
     - +2.8
   * - 8
     - 2.0750
     - 7.17
     - 7.92
     - +10.4
     - 13.53
     - 14.38
     - +6.3
   * - 9
     - 2.0500
     - 9.66
     - 9.62
     - -0.4
     - 14.27
     - 15.04
     - +5.4
   * - 10
     - 2.0250
     - 10.76
     - 10.73
     - -0.3
     - 11.06
     - 11.30
     - +2.2
   * - 11
     - 2.0000
     - 11.22
     - 11.15
     - -0.6
     - 11.54
     - 11.69
     - +1.3
   * - 12
     - 1.9750
     - 11.03
     - 10.94
     - -0.8
     - 11.40
     - 11.48
     - +0.7
   * - 13
     - 1.9500
     - 10.10
     - 10.02
     - -0.8
     - 10.54
     - 10.58
     - +0.4
   * - 14
     - 1.9250
     - 7.69
     - 11.85
     - +54.1
     - 13.93
     - 14.21
     - +2.0
   * - 15
     - 1.9000
     - 10.07
     - 9.99
     - -0.8
     - 13.83
     - 10.48
     - -24.2
   * - 16
     - 1.8750
     - 10.97
     - 10.87
     - -0.9
     - 11.25
     - 11.28
     - +0.3
   * - 17
     - 1.8500
     - 11.13
     - 11.06
     - -0.7
     - 11.32
     - 11.40
     - +0.7
   * - 18
     - 1.8250
     - 10.68
     - 10.61
     - -0.7
     - 10.79
     - 10.92
     - +1.2
   * - 19
     - 1.8000
     - 9.58
     - 13.14
     - +37.2
     - 14.36
     - 14.95
     - +4.1
   * - 20
     - 1.7750
     - 10.74
     - 12.89
     - +20.0
     - 13.27
     - 13.93
     - +5.0
   * - 21
     - 1.7500
     - 10.02
     - 13.69
     - +36.7
     - 14.55
     - 15.24
     - +4.7
   * - 22
     - 1.7250
     - 11.62
     - 11.55
     - -0.6
     - 11.67
     - 11.78
     - +1.0
   * - 23
     - 1.7000
     - 12.80
     - 12.79
     - -0.1
     - 12.84
     - 12.98
     - +1.1
   * - 24
     - 1.6750
     - 13.59
     - 13.64
     - +0.3
     - 13.65
     - 13.81
     - +1.2
   * - 25
     - 1.6500
     - 14.05
     - 14.14
     - +0.6
     - 14.13
     - 14.29
     - +1.1
   * - 26
     - 1.6250
     - 14.21
     - 14.33
     - +0.8
     - 14.31
     - 14.46
     - +1.1
   * - 27
     - 1.6000
     - 14.08
     - 14.23
     - +1.0
     - 14.20
     - 14.33
     - +0.9
   * - 28
     - 1.5750
     - 13.63
     - 13.81
     - +1.3
     - 13.78
     - 13.88
     - +0.7
   * - 29
     - 1.5500
     - 12.83
     - 13.02
     - +1.5
     - 13.01
     - 13.07
     - +0.5
   * - 30
     - 1.5250
     - 15.53
     - 16.66
     - +7.2
     - 11.84
     - 16.84
     - +42.3
   * - 31
     - 1.5000
     - 15.79
     - 16.65
     - +5.5
     - 15.76
     - 16.66
     - +5.7
   * - 32
     - 1.4750
     - 14.15
     - 14.99
     - +5.9
     - 13.60
     - 14.92
     - +9.7
   * - 33
     - 1.4500
     - 15.84
     - 16.73
     - +5.6
     - 15.63
     - 16.58
     - +6.1
   * - 34
     - 1.4250
     - 15.96
     - 16.97
     - +6.3
     - 11.84
     - 16.43
     - +38.7
   * - 35
     - 1.4000
     - 12.81
     - 13.10
     - +2.2
     - 12.97
     - 13.03
     - +0.4
   * - 36
     - 1.3750
     - 13.54
     - 13.85
     - +2.3
     - 13.67
     - 13.75
     - +0.6
   * - 37
     - 1.3500
     - 13.88
     - 14.21
     - +2.4
     - 13.99
     - 14.08
     - +0.7
   * - 38
     - 1.3250
     - 13.87
     - 14.22
     - +2.6
     - 13.96
     - 14.06
     - +0.7
   * - 39
     - 1.3000
     - 13.51
     - 13.86
     - +2.6
     - 13.59
     - 13.67
     - +0.6
   * - 40
     - 1.2750
     - 12.78
     - 13.12
     - +2.6
     - 12.85
     - 12.90
     - +0.4
   * - 41
     - 1.2500
     - 11.65
     - 11.97
     - +2.8
     - 11.70
     - 11.71
     - +0.1
   * - 42
     - 1.2250
     - 15.43
     - 16.29
     - +5.6
     - 10.09
     - 14.95
     - +48.2
   * - 43
     - 1.2000
     - 13.96
     - 14.85
     - +6.4
     - 11.51
     - 13.70
     - +19.0
   * - 44
     - 1.1750
     - 15.26
     - 16.10
     - +5.5
     - 13.65
     - 14.63
     - +7.2
   * - 45
     - 1.1500
     - 15.36
     - 16.10
     - +4.8
     - 10.74
     - 10.79
     - +0.5
   * - 46
     - 1.1250
     - 11.39
     - 11.61
     - +1.9
     - 11.19
     - 11.22
     - +0.3
   * - 47
     - 1.1000
     - 11.33
     - 11.47
     - +1.3
     - 10.99
     - 11.02
     - +0.3
   * - 48
     - 1.0750
     - 15.25
     - 15.41
     - +1.0
     - 10.07
     - 10.13
     - +0.6
   * - 49
     - 1.0500
     - 14.60
     - 15.03
     - +3.0
     - 7.32
     - 12.81
     - +75.1
   * - 50
     - 1.0250
     - 15.30
     - 15.38
     - +0.5
     - 10.10
     - 10.14
     - +0.4
   * - 51
     - 1.0000
     - 11.50
     - 11.66
     - +1.4
     - 11.02
     - 11.05
     - +0.3
   * - 52
     - 0.9750
     - 11.61
     - 11.87
     - +2.2
     - 11.24
     - 11.27
     - +0.3
   * - 53
     - 0.9500
     - 15.11
     - 15.73
     - +4.1
     - 10.80
     - 10.83
     - +0.3
   * - 54
     - 0.9250
     - 15.35
     - 16.17
     - +5.3
     - 9.66
     - 9.69
     - +0.3
   * - 55
     - 0.9000
     - 14.27
     - 15.16
     - +6.3
     - 6.52
     - 11.81
     - +81.2
   * - 56
     - 0.8500
     - 15.30
     - 12.01
     - -21.5
     - 11.13
     - 11.19
     - +0.5
   * - 57
     - 0.8000
     - 12.81
     - 13.13
     - +2.5
     - 12.20
     - 12.25
     - +0.4
   * - 58
     - 0.7500
     - 16.77
     - 17.05
     - +1.7
     - 11.29
     - 11.33
     - +0.4
   * - 59
     - 0.7000
     - 15.92
     - 16.82
     - +5.6
     - 10.88
     - 12.90
     - +18.6
   * - 60
     - 0.6500
     - 16.62
     - 17.07
     - +2.7
     - 10.93
     - 10.99
     - +0.5
   * - 61
     - 0.6000
     - 16.05
     - 16.82
     - +4.8
     - 10.69
     - 10.76
     - +0.7
   * - 62
     - 0.5500
     - 15.31
     - 16.11
     - +5.2
     - 5.71
     - 7.75
     - +35.8
   * - 63
     - 0.3000
     - 
     - 
     - 
     - 7.09
     - 8.09
     - +14.2

ss_hot, low-power range
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Settling to 0.2 % in us, transistors and model, and the model's error
   :header-rows: 1

   * - code
     - V
     - from 0.3 V
     - model
     - error %
     - from 2.7 V
     - model
     - error %
   * - 0
     - 2.7000
     - 9.46
     - 7.24
     - -23.4
     - 
     - 
     - 
   * - 1
     - 2.4250
     - 8.41
     - 12.58
     - +49.5
     - 16.10
     - 18.10
     - +12.4
   * - 2
     - 2.3750
     - 15.02
     - 15.82
     - +5.3
     - 17.72
     - 19.58
     - +10.5
   * - 3
     - 2.3250
     - 15.58
     - 16.02
     - +2.8
     - 18.27
     - 19.40
     - +6.2
   * - 4
     - 2.2750
     - 9.78
     - 13.10
     - +34.0
     - 15.89
     - 16.59
     - +4.4
   * - 5
     - 2.2250
     - 16.11
     - 16.34
     - +1.4
     - 18.44
     - 19.10
     - +3.6
   * - 6
     - 2.1750
     - 16.98
     - 17.31
     - +1.9
     - 18.62
     - 19.62
     - +5.3
   * - 7
     - 2.1250
     - 15.81
     - 16.27
     - +2.9
     - 17.11
     - 18.34
     - +7.2
   * - 8
     - 2.0750
     - 9.21
     - 13.19
     - +43.3
     - 14.35
     - 15.23
     - +6.1
   * - 9
     - 2.0500
     - 14.08
     - 14.71
     - +4.5
     - 15.40
     - 16.45
     - +6.8
   * - 10
     - 2.0250
     - 15.45
     - 15.91
     - +3.0
     - 16.43
     - 17.47
     - +6.4
   * - 11
     - 2.0000
     - 16.01
     - 16.31
     - +1.9
     - 17.07
     - 17.79
     - +4.2
   * - 12
     - 1.9750
     - 15.91
     - 16.08
     - +1.1
     - 17.14
     - 17.53
     - +2.3
   * - 13
     - 1.9500
     - 14.99
     - 15.18
     - +1.3
     - 16.52
     - 16.66
     - +0.9
   * - 14
     - 1.9250
     - 10.43
     - 13.46
     - +29.0
     - 14.84
     - 15.02
     - +1.2
   * - 15
     - 1.9000
     - 14.92
     - 15.09
     - +1.1
     - 16.27
     - 16.36
     - +0.5
   * - 16
     - 1.8750
     - 15.79
     - 15.91
     - +0.8
     - 16.73
     - 16.96
     - +1.4
   * - 17
     - 1.8500
     - 15.87
     - 16.08
     - +1.3
     - 16.55
     - 16.99
     - +2.7
   * - 18
     - 1.8250
     - 15.30
     - 15.65
     - +2.3
     - 15.77
     - 16.46
     - +4.4
   * - 19
     - 1.8000
     - 14.06
     - 14.45
     - +2.7
     - 14.51
     - 15.21
     - +4.9
   * - 20
     - 1.7750
     - 9.50
     - 13.19
     - +38.8
     - 13.14
     - 13.84
     - +5.3
   * - 21
     - 1.7500
     - 14.73
     - 14.94
     - +1.4
     - 14.95
     - 15.61
     - +4.4
   * - 22
     - 1.7250
     - 16.48
     - 16.76
     - +1.7
     - 16.63
     - 17.35
     - +4.3
   * - 23
     - 1.7000
     - 17.79
     - 18.13
     - +1.9
     - 17.94
     - 18.65
     - +4.0
   * - 24
     - 1.6750
     - 18.72
     - 19.10
     - +2.0
     - 18.88
     - 19.56
     - +3.6
   * - 25
     - 1.6500
     - 19.30
     - 19.71
     - +2.1
     - 19.50
     - 20.11
     - +3.1
   * - 26
     - 1.6250
     - 19.53
     - 19.97
     - +2.3
     - 19.77
     - 20.30
     - +2.7
   * - 27
     - 1.6000
     - 19.41
     - 19.88
     - +2.4
     - 19.70
     - 20.15
     - +2.3
   * - 28
     - 1.5750
     - 18.93
     - 19.43
     - +2.6
     - 19.26
     - 19.63
     - +1.9
   * - 29
     - 1.5500
     - 18.07
     - 18.61
     - +3.0
     - 18.45
     - 18.74
     - +1.6
   * - 30
     - 1.5250
     - 16.80
     - 17.39
     - +3.5
     - 17.21
     - 17.45
     - +1.4
   * - 31
     - 1.5000
     - 22.24
     - 15.75
     - -29.2
     - 15.47
     - 15.75
     - +1.8
   * - 32
     - 1.4750
     - 19.98
     - 22.70
     - +13.6
     - 18.22
     - 22.41
     - +23.0
   * - 33
     - 1.4500
     - 22.41
     - 15.92
     - -28.9
     - 15.47
     - 15.78
     - +2.0
   * - 34
     - 1.4250
     - 16.96
     - 17.66
     - +4.1
     - 17.18
     - 17.46
     - +1.6
   * - 35
     - 1.4000
     - 18.18
     - 18.95
     - +4.2
     - 18.35
     - 18.67
     - +1.7
   * - 36
     - 1.3750
     - 18.95
     - 19.80
     - +4.5
     - 19.06
     - 19.44
     - +2.0
   * - 37
     - 1.3500
     - 19.30
     - 20.24
     - +4.9
     - 19.36
     - 19.81
     - +2.3
   * - 38
     - 1.3250
     - 19.24
     - 20.28
     - +5.4
     - 19.26
     - 19.76
     - +2.6
   * - 39
     - 1.3000
     - 18.80
     - 19.91
     - +5.9
     - 18.78
     - 19.32
     - +2.9
   * - 40
     - 1.2750
     - 17.95
     - 19.12
     - +6.5
     - 17.89
     - 18.45
     - +3.1
   * - 41
     - 1.2500
     - 16.71
     - 17.90
     - +7.1
     - 16.59
     - 17.15
     - +3.4
   * - 42
     - 1.2250
     - 15.12
     - 16.17
     - +6.9
     - 14.68
     - 15.36
     - +4.6
   * - 43
     - 1.2000
     - 13.39
     - 14.49
     - +8.2
     - 8.27
     - 13.71
     - +65.9
   * - 44
     - 1.1750
     - 14.74
     - 15.87
     - +7.7
     - 14.10
     - 14.94
     - +5.9
   * - 45
     - 1.1500
     - 16.02
     - 17.20
     - +7.4
     - 15.48
     - 16.15
     - +4.3
   * - 46
     - 1.1250
     - 16.82
     - 17.64
     - +4.9
     - 16.01
     - 16.49
     - +3.0
   * - 47
     - 1.1000
     - 17.00
     - 17.50
     - +2.9
     - 15.81
     - 16.22
     - +2.6
   * - 48
     - 1.0750
     - 16.53
     - 16.78
     - +1.5
     - 14.81
     - 15.30
     - +3.3
   * - 49
     - 1.0500
     - 15.13
     - 15.39
     - +1.7
     - 8.75
     - 13.67
     - +56.2
   * - 50
     - 1.0250
     - 16.76
     - 17.03
     - +1.6
     - 14.79
     - 15.33
     - +3.6
   * - 51
     - 1.0000
     - 17.44
     - 17.97
     - +3.0
     - 15.86
     - 16.27
     - +2.6
   * - 52
     - 0.9750
     - 17.35
     - 18.32
     - +5.6
     - 16.01
     - 16.55
     - +3.4
   * - 53
     - 0.9500
     - 16.70
     - 18.04
     - +8.0
     - 15.48
     - 16.19
     - +4.6
   * - 54
     - 0.9250
     - 15.55
     - 16.77
     - +7.8
     - 13.77
     - 14.86
     - +7.9
   * - 55
     - 0.9000
     - 14.53
     - 15.25
     - +4.9
     - 7.56
     - 13.21
     - +74.8
   * - 56
     - 0.8500
     - 17.45
     - 18.98
     - +8.8
     - 15.85
     - 16.55
     - +4.4
   * - 57
     - 0.8000
     - 19.23
     - 20.41
     - +6.1
     - 17.10
     - 17.59
     - +2.8
   * - 58
     - 0.7500
     - 19.25
     - 19.91
     - +3.4
     - 16.21
     - 16.56
     - +2.2
   * - 59
     - 0.7000
     - 16.96
     - 17.52
     - +3.3
     - 8.19
     - 13.44
     - +64.2
   * - 60
     - 0.6500
     - 19.46
     - 20.90
     - +7.4
     - 15.83
     - 16.46
     - +4.0
   * - 61
     - 0.6000
     - 19.08
     - 21.75
     - +14.0
     - 15.31
     - 16.47
     - +7.6
   * - 62
     - 0.5500
     - 18.08
     - 20.63
     - +14.1
     - 6.71
     - 12.71
     - +89.3
   * - 63
     - 0.3000
     - 
     - 
     - 
     - 9.74
     - 7.05
     - -27.6
