from tickbridge import figures, measure, rawfile
