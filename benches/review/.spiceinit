* ngspice start-up for the review decks
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
