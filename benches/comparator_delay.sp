Comparator decision time
.include comparator_delay.cir
.end
