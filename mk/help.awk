# make help: prints each "## TARGET: what it does" comment of the makefiles, one line a target. A {LIST} in TARGET
# stands for each word of that make variable (passed in as lists="NAME=words;..."), and {} in the text for the word.
# A rule with no such comment on the line before it is listed too, marked, so that no target goes unseen.
BEGIN {
    n = split(lists, entries, ";")
    for (i = 1; i <= n; i++) {
        sub(/^ +/, "", entries[i])
        if (entries[i] == "") continue
        eq = index(entries[i], "=")
        words[substr(entries[i], 1, eq - 1)] = substr(entries[i], eq + 1)
    }
}
FNR == 1 { helped = 0 }
/^## [^ ].*: / {
    line = substr($0, 4)
    cut = index(line, ": ")
    show(substr(line, 1, cut - 1), substr(line, cut + 2))
    helped = 1
    next
}
/^[A-Za-z][A-Za-z0-9_.%-]*( +[A-Za-z0-9_.%-]+)*:([^=]|$)/ {
    if (!helped) {
        split(substr($0, 1, index($0, ":") - 1), targets, " ")
        for (t in targets) printf "  %-34s (no help comment in %s)\n", targets[t], FILENAME
    }
}
{ helped = 0 }

function show(target, text,    brace, shut, name, count, list, i, word, expanded) {
    brace = index(target, "{")
    shut = index(target, "}")
    if (brace == 0 || shut < brace) {
        printf "  %-34s %s\n", target, text
        return
    }
    name = substr(target, brace + 1, shut - brace - 1)
    if (!(name in words) || words[name] == "") {
        printf "  %-34s (empty list %s) %s\n", target, name, text
        return
    }
    count = split(words[name], list, " ")
    for (i = 1; i <= count; i++) {
        word = list[i]
        expanded = text
        gsub(/\{\}/, word, expanded)
        printf "  %-34s %s\n", substr(target, 1, brace - 1) word substr(target, shut + 1), expanded
    }
}
