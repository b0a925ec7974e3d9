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
        ip 4.0
        in 2.0
        jp 2.0
        jn 1.5
        bk 4.0
        bs 0.42
        bc 4.0
        sn 1.5
        sc 1.45
        sp 2.5
        sh 2.5
        sr 0.6
        rn 1.0
        rc 1.5
        rp 1.5
        rx 1.7
        rr 0.6
        pu 3.0
        kq 0.42
        hu 4.0
        ku 0.42
        op 2.8
        on 2.0
    }
    oneshot {
        dn 5.0
        dp 2.0
        ea 7.0
        eb 7.0
        ec 4.0
        ed 4.0
        b1n 3.0
        b1p 15.0
        b2n 5.0
        b2p 15.0
        sn 5.0
        rp 6.0
        fn 1.0
        fp 3.0
        kn 0.42
        kp 0.42
        tp 3.0
        ts 2.0
        mo 4.0
        md 4.0
        ct 2.0
    }
    interlock {
        la 2.0
        lb 2.0
        ls 2.0
        ld 2.0
        i1n 0.42
        i1p 0.42
        i2n 0.42
        i2p 1.0
        i3n 0.42
        i3p 1.0
        kp 0.42
        na 6.0
        nb 6.0
        pa 3.0
        kb 0.42
        on 4.0
        op 8.0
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
