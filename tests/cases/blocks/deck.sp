ADAMOD test deck for model/blocks.py: a leaf cell's file (its .params stay), a parent's file (kept whole)
.include ../../../ip/tgate.sp
.include ../../../ip/ladder.sp
.param vin=0.4 xvin=7 vin2=3
.param nsrch={12} other=1
XL a b c ladder
.control
tran 1n 10n
.endc
.end
