.param vdd=1.2
.param vddh=2.5
.tran 5p 165n
.param vdd=1.2
.param vddh=2.5
