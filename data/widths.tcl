# Channel device widths
# Total gate width of each device in um, at L 0.5 um. Written by hand for now;
# vinstack size rewrites this file.
set widths {
    hv_stack {
        n0 9.0
        n1 9.0
        p1 27.0
        p0 27.0
    }
}
