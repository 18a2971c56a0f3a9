set widths {in 5.0}
