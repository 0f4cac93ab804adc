* cells of the run
