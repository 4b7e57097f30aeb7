set num_threads=1
set ngbehavior=hsa
