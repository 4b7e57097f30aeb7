BEGIN { FS = ": " }
/Elapsed \(wall clock\)/ { n = split($2, part, ":"); wall = 0
                           for (i = 1; i <= n; i++) wall = wall * 60 + part[i] }
/User time \(seconds\)/ { user = $2 }
/System time \(seconds\)/ { kernel = $2 }
/Maximum resident set size/ { rss = $2 }
END {
    if (wall == "") { print what ": no timing in the output of time -v"; exit 1 }
    printf "%s: %.1f s wall, %.1f s CPU (user %.1f, system %.1f), %.0f MB peak, budget %d s\n",
           what, wall, user + kernel, user, kernel, rss / 1024, budget
    if (wall > budget) { print what ": over budget"; exit 1 }
}
