{{ kit_spiceinit }}
* one solver thread a run; the runs are spread over the cores instead
set num_threads=1
