# model tables: ngspice print tables are read whole, or not at all
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set rule [string repeat - 80]
set header [list "                  gulch-string model" "                  Anonymous" $rule \
                "Index   transistors     model" $rule]
set good [scratch_file good.txt [concat $header [list "0\t2.0e-01\t2.0001e-01" "1\t2.046875e-01\t2.0470e-01"]]]
set table [read_table $good {transistors model}]
check first_model [lindex [dict get $table model] 0] 0.20001 1e-12
check second_transistors [lindex [dict get $table transistors] 1] 0.2046875 1e-12

# a page header repeated between rows is skipped
set paged [scratch_file paged.txt [concat $header [list "0\t1\t2"] $header [list "1\t3\t4"]]]
check paged_rows [llength [dict get [read_table $paged model] model]] 2 0

check_error missing {read_table [file join [file dirname $good] absent.txt] model} "no such table"
check_error no_column {read_table $good {vout}} "no column vout"
set empty [scratch_file empty.txt $header]
check_error no_rows {read_table $empty model} "no rows"
set garbled [scratch_file garbled.txt [concat $header [list "0\t2.0e-01\tnan"]]]
check_error nan {read_table $garbled model} "holds 'nan'"
set text [scratch_file text.txt [concat $header [list "0\t2.0e-01\tsingular"]]]
check_error text {read_table $text model} "holds 'singular'"
set short [scratch_file short.txt [concat $header [list "0\t2.0e-01"]]]
check_error short_row {read_table $short model} "has 2 fields"
set gap [scratch_file gap.txt [concat $header [list "0\t1\t2" "2\t3\t4"]]]
check_error gap {read_table $gap model} "row 2 where row 1"
set other [scratch_file other.txt [concat $header [list "0\t1\t2" "Index   time   model" "1\t3\t4"]]]
check_error other_header {read_table $other model} "second header"
puts "CASE DONE"
