Comparator trip point against the array state

.include comparator_history.cir

.end
