* rotator sweep
.tran 1p 30n
.end
