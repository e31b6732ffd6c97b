# GDSII stream reader: structures with their boundaries, texts and cell references

namespace eval nemap::gds {
    variable names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION
        25 STRING 26 STRANS 27 MAG 28 ANGLE 33 PATHTYPE 45 BOX 46 BOXTYPE
    }
}

# 8-byte excess-64 base-16 real
proc nemap::gds::real8 {bytes} {
    binary scan $bytes cu1cu7 first rest
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0
    foreach byte $rest {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}
}

proc nemap::gds::records {data path} {
    variable names
    set out {}
    set at 0
    set size [string length $data]
    while {$at < $size} {
        if {$at + 4 > $size} {
            error "nemap: $path is cut off inside a record header at byte $at"
        }
        binary scan $data @${at}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "nemap: $path has a record of length $length at byte $at"
        }
        if {$at + $length > $size} {
            error "nemap: $path is cut off inside a record at byte $at"
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        set name [expr {[dict exists $names $type] ? [dict get $names $type] : "R$type"}]
        lappend out $name $datatype $body
        incr at $length
        if {$name eq "ENDLIB"} {
            return $out
        }
    }
    error "nemap: $path ends without ENDLIB"
}

proc nemap::gds::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "nemap: GDS file $path is missing"
    }
    set fh [open $path rb]
    set data [::read $fh]
    close $fh
    if {[string length $data] < 4} {
        error "nemap: $path is not a GDS file"
    }
    set list [records $data $path]
    if {[lindex $list 0] ne "HEADER"} {
        error "nemap: $path does not start with a GDS header"
    }

    set library [dict create structures {}]
    set structure ""
    set element ""
    foreach {name datatype body} $list {
        switch -- $name {
            UNITS {
                if {[string length $body] != 16} {
                    error "nemap: $path has a garbled UNITS record"
                }
                dict set library user [real8 [string range $body 0 7]]
                dict set library meter [real8 [string range $body 8 15]]
            }
            BGNSTR {
                set structure [dict create boundaries {} texts {} srefs {} arefs {}]
            }
            STRNAME {
                set structure_name [string trimright $body \0]
            }
            ENDSTR {
                if {$structure eq ""} {
                    error "nemap: $path has ENDSTR outside a structure"
                }
                dict set library structures $structure_name $structure
                set structure ""
            }
            BOUNDARY - BOX - TEXT - SREF - AREF - PATH {
                if {$structure eq ""} {
                    error "nemap: $path has $name outside a structure"
                }
                set element [dict create kind $name layer {} datatype {} \
                    xy {} sname {} string {} reflect 0 angle 0 colrow {}]
            }
            LAYER {
                binary scan $body Su value
                dict set element layer $value
            }
            DATATYPE - TEXTTYPE - BOXTYPE {
                binary scan $body Su value
                dict set element datatype $value
            }
            XY {
                if {[string length $body] % 8} {
                    error "nemap: $path has a garbled XY record"
                }
                binary scan $body I* values
                dict set element xy $values
            }
            SNAME {
                dict set element sname [string trimright $body \0]
            }
            STRING {
                dict set element string [string trimright $body \0]
            }
            STRANS {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            ANGLE {
                dict set element angle [real8 $body]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            ENDEL {
                if {$element eq ""} {
                    error "nemap: $path has ENDEL outside an element"
                }
                set key [dict get {BOUNDARY boundaries BOX boundaries PATH boundaries
                    TEXT texts SREF srefs AREF arefs} [dict get $element kind]]
                dict lappend structure $key $element
                set element ""
            }
        }
    }
    if {![dict exists $library meter]} {
        error "nemap: $path has no UNITS record"
    }
    return $library
}

# database units in nm
proc nemap::gds::nm_per_unit {library} {
    expr {[dict get $library meter] * 1e9}
}

# One GDSII record: type, data type and body
proc nemap::gds::record {type datatype body} {
    set length [expr {4 + [string length $body]}]
    if {$length % 2} {
        error "nemap: a GDS record of odd length"
    }
    return "[binary format Scc $length $type $datatype]$body"
}

# Boxes (layer datatype x1 y1 x2 y2, in nm) added to one structure of a GDS
# file, for the layers that Magic does not write. The file is split with the
# reader's checks, so a garbled record fails here too.
proc nemap::gds::add_boxes {path structure boxes} {
    if {![file isfile $path] || ![file readable $path]} {
        error "nemap: GDS file $path is missing"
    }
    set fh [open $path rb]
    set data [::read $fh]
    close $fh

    # the units, and the offset of the named structure's ENDSTR
    set at 0
    set current ""
    set end ""
    set per_nm ""
    foreach {name datatype body} [records $data $path] {
        switch -- $name {
            UNITS {
                set per_nm [expr {1.0 / ([real8 [string range $body 8 15]] * 1e9)}]
            }
            STRNAME {
                set current [string trimright $body \0]
            }
            ENDSTR {
                if {$current eq $structure} {
                    set end $at
                    break
                }
            }
        }
        incr at [expr {4 + [string length $body]}]
    }
    if {$per_nm eq ""} {
        error "nemap: $path has no UNITS record"
    }
    if {$end eq ""} {
        error "nemap: $path has no structure $structure"
    }

    set elements ""
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        set xy {}
        foreach v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            set units [expr {$v * $per_nm}]
            set whole [expr {round($units)}]
            if {abs($units - $whole) > 1e-6} {
                error "nemap: $v nm is not a whole number of the database units of $path"
            }
            lappend xy $whole
        }
        append elements [record 8 0 ""] [record 13 2 [binary format S $layer]] \
            [record 14 2 [binary format S $datatype]] [record 16 3 [binary format I* $xy]] \
            [record 17 0 ""]
    }

    set fh [open $path wb]
    puts -nonewline $fh "[string range $data 0 [expr {$end - 1}]]$elements[string range $data $end end]"
    close $fh
}
