# Table of the row verdicts that `signoff sim` printed for each crossing run; a run with none fails.
FNR == 1 {
    if (previous != "" && !rows) { print "| " previous " | no row printed: the run failed |"; failed = 1 }
    previous = FILENAME; sub(/.*\//, "", previous); sub(/\.log$/, "", previous); rows = 0
}
/^row / {
    line = substr($0, 5)
    split(line, parts, ", ")
    print "| " previous " | " parts[1] " | " substr(line, length(parts[1]) + 3) " |"
    rows++
}
END {
    if (previous != "" && !rows) { print "| " previous " | no row printed: the run failed |"; failed = 1 }
    exit failed
}
