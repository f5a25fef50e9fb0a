* Retention trim code for each process corner (tt 0, ss 1, ff 2, sf 3, fs 4)
.param trim_code = {process_id == 0 || process_id == 2 ? 1 : 2}
