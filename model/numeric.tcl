namespace eval numeric {}

# COMPLEX NUMBERS AS {re im}
proc numeric::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc numeric::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }

proc numeric::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc numeric::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc numeric::cinv {a} { cdiv {1.0 0.0} $a }
proc numeric::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# LINEAR SYSTEMS
# Gaussian elimination with partial pivoting; matrix is a list of rows
proc numeric::solve {matrix vector} {
    set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set top [lindex $matrix $column]
        set head [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $matrix $row]
            set factor [expr {[lindex $current $column] / $head}]
            if {$factor == 0} {
                continue
            }
            set updated {}
            foreach a $current b $top {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $matrix $row]
        set sum [lindex $current end]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $current $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $current $row]}]
    }
    return $solution
}

# Least squares by the normal equations. The columns are scaled to unit norm first, so that
# basis functions of very different size stay well conditioned. Every sum runs over the rows in
# order, column by column.
proc numeric::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc numeric::lsq {rows targets} {
    set count [llength [lindex $rows 0]]
    set scales {}
    set scaled {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lmap row $rows {lindex $row $i}]
        set sum [dot $column $column]
        set scale [expr {$sum > 0 ? sqrt($sum) : 1.0}]
        lappend scales $scale
        lappend scaled [lmap value $column {expr {$value / $scale}}]
    }
    set normal [lrepeat $count [lrepeat $count 0.0]]
    set right {}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $scaled $i]
        lappend right [dot $a $targets]
        for {set j $i} {$j < $count} {incr j} {
            set sum [dot $a [lindex $scaled $j]]
            lset normal $i $j $sum
            lset normal $j $i $sum
        }
        lset normal $i $i [expr {[lindex $normal $i $i] * (1 + 1e-10) + 1e-14}]
    }
    set solution [solve $normal $right]
    lmap value $solution scale $scales {expr {$value / $scale}}
}

# root mean square of target minus fit
proc numeric::residual {rows targets coefficients} {
    set sum 0.0
    foreach row $rows target $targets {
        set fit 0.0
        foreach value $row coefficient $coefficients {
            set fit [expr {$fit + $value * $coefficient}]
        }
        set sum [expr {$sum + ($fit - $target) ** 2}]
    }
    expr {sqrt($sum / [llength $targets])}
}

# MINIMISATION
# Nelder-Mead simplex with a fixed number of cost evaluations. cost is a command prefix that
# takes a parameter list and returns a number.
proc numeric::minimise {cost start steps evaluations} {
    set start [lmap value $start {expr {double($value)}}]
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]
    set used [llength $points]
    while {$used < $evaluations} {
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $points end]
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $size}}]
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        incr used
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_value [{*}$cost $expanded]
            incr used
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            incr used
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    set point [lmap b $best p [lindex $points $i] {expr {0.5 * ($b + $p)}}]
                    lset points $i $point
                    lset values $i [{*}$cost $point]
                    incr used
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}
