pemrx test deck that includes a file the bench does not provide
.include ../cells/lna.spice
.end
