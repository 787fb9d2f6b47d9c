Comparator input-referred noise
.include comparator_noise.cir
.end
