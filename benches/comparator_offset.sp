Comparator input offset
.include comparator_offset.cir
.end
