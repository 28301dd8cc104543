ADAMOD test deck for model/blocks.py: includes itself, which must fail
.include loops.sp
.end
