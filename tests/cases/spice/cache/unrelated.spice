* a file no deck reaches
.param unrelated = 1
