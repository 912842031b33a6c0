DIPSHA loop bench
* loop gain in hold, broken at the amplifier outputs, for channel X and channel Y

.param modelpart=0
.include include/loop.sp
.end
