Comparator energy a decision

.include comparator_energy.cir

.end
