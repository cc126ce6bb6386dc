headroom dividing case: c swings 0.9 to 1.5 V, xp.e2 at 0.25 V
v1 c 0 sin(1.2 0.3 1e6)
v2 xp.e2 0 0.25
r1 c 0 1k
.control
tran 10n 2u
set filetype=binary
write dividing.raw all
.endc
.end
