# Channel device widths
# Total gate width of each device in um, at L 0.5 um. Written by hand for now;
# vinstack size rewrites this file. The ls_6v6 entries after on belong to the first ls_6v6,
# whose layout table still reads them until that cell is redrawn.
set widths {
    hv_stack {
        n0 9.0
        n1 9.0
        p1 27.0
        p0 27.0
    }
    ls_3v3 {
        in 6.0
        ip 20.0
        n1 10.0
        n2 15.0
        p1 1.0
        p2 4.0
        bn 8.0
        bp 10.0
        on 5.0
        op 5.0
        mw 2.0
        md 5.0
        mv 5.0
        gn 4.0
        gp 0.42
        mk 0.42
        mh 3.0
        mi 0.42
    }
    ls_6v6 {
        ip 1.5
        in 1.5
        bk 4.0
        bs 0.42
        bc 4.0
        sn 1.5
        sc 1.5
        sp 1.5
        sx 1.7
        sr 1.0
        rn 1.0
        rc 1.45
        rp 2.5
        rr 0.6
        pu 3.0
        wq 1.0
        wm 1.0
        ho 0.6
        ks 0.42
        kq 0.42
        ep 1.0
        en 0.42
        mp 1.0
        mn 0.5
        op 2.8
        on 2.0
        bn 2.0
        n1 8.0
        n2 8.0
        c1 8.0
        c2 8.0
        s1 0.42
        s2 0.42
        bp 4.0
        u1 1.0
        u2 1.0
        k1 12.0
        k2 12.0
        d1 16.0
        d2 16.0
        xp1 4.0
        xp2 4.0
        ap 2.0
        an 1.0
    }
    clamp {
        pr 0.42
        ps 0.42
        ns 0.42
        nr 0.42
        pp 0.42
        pl 0.42
        nc 2.0
    }
}
