set width 1.44
