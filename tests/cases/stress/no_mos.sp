resistors only
.include cells.sp

Vin in 0 1.0
R1 in out 1k
R2 out 0 1k
.end
