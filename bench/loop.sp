DIPSHA loop bench
* loop gain in hold, broken at the amplifier outputs, for channel X and channel Y

.include include/loop.sp
.end
