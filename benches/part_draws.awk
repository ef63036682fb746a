# ==============================================================================
# part_draws.awk
# Threshold draws keyed by place in the part
# ==============================================================================

BEGIN {
    prime = 67108859
    for (code = 32; code < 127; code++)
        ordinal[sprintf("%c", code)] = code
    if (mode == "key") {
        print key_of(path)
        exit
    }
    if (mode == "netlist") {
        if (!(sigma > 0)) {
            print "part_draws.awk: no sigma" > "/dev/stderr"
            failed = 1
            exit 1
        }
        count = split(places, entry, " ")
        for (k = 1; k <= count; k++) {
            split(entry[k], pair, "=")
            default_key[pair[1]] = key_of(pair[2])
        }
        count = split(bare, entry, " ")
        for (k = 1; k <= count; k++)
            bare_cell[entry[k]] = 1
    }
    if (mode == "listing") {
        count = split(map, entry, " ")
        for (k = 1; k <= count; k++) {
            split(entry[k], pair, "=")
            place_of[pair[1]] = pair[2]
        }
    }
}

# ------------------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------------------
# A key is exact integer arithmetic modulo a prime below 2^26, so that awk and
# ngspice's parameter expressions, doubles both, give the same key.

function modulo(x) {
    return x - prime * int(x / prime)
}

function mix(key, hash) {
    return modulo(key * 1000003 + hash)
}

function cube(x) {
    return modulo(modulo(modulo(x * x) * x) * 48271 + 11)
}

function hash_of(name,    k, h) {
    name = tolower(name)
    h = 0
    for (k = 1; k <= length(name); k++)
        h = modulo(h * 131 + ordinal[substr(name, k, 1)])
    return cube(h)
}

function key_of(place,    count, part, k, key) {
    count = split(tolower(place), part, ".")
    key = 0
    for (k = 1; k <= count; k++)
        key = mix(key, hash_of(part[k]))
    return sprintf("%.0f", key)
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Every subcircuit takes a key, every call passes its child the key of its
# place, and every device draws sigma (volts) times a Gaussian number made
# from its subcircuit's key, its name and the seed. A subcircuit named in
# places takes the key of its one place in the part as its default, and one
# named in bare is copied as it is. Lines are gathered into whole statements,
# continuations included, and the additions go at the end of each statement.
# Ngspice expands a .func in place, so the key's two rounds of mixing are
# parameters of their own: nested in one expression they took 5 ms an
# instance, chained well under 1 ms.

function functions() {
    print "* threshold draws: keys, uniform numbers and Box-Muller"
    print ".func lufrel_mod(x) {x - " prime "*floor(x/" prime ")}"
    print ".func lufrel_mix(k, h) {lufrel_mod(k*1000003 + h)}"
    print ".func lufrel_cube(x) {lufrel_mod(lufrel_mod(lufrel_mod(x*x)*x)*48271 + 11)}"
    print ".func lufrel_uniform(s, d, m) {(lufrel_cube(lufrel_mod(s*m + d)) + 0.5)/" prime "}"
    print ".func lufrel_gauss(s, d) {sqrt(-2*ln(lufrel_uniform(s, d, 1000003)))*cos(6.283185307179586*lufrel_uniform(s, d, 999983))}"
}

function statement(    first, name, cell, words, k) {
    if (lines == 0)
        return
    split(text[1], first, " ")
    name = tolower(first[1])
    suffix = ""
    after = ""
    if (name == ".subckt") {
        cell = tolower(first[2])
        plain = (cell ~ /_asap7_/) || (cell in bare_cell)
        inside = 1
        if (!plain) {
            suffix = " key=" ((cell in default_key) ? default_key[cell] : 0)
            after = ".param lufrel_mixed={lufrel_mix(key, lufrel_seed)}\n" \
                    ".param lufrel_once={lufrel_cube(lufrel_mixed)}\n" \
                    ".param lufrel_state={lufrel_cube(lufrel_once)}"
            keyed++
        }
    } else if (name == ".ends") {
        inside = 0
        plain = 0
    } else if (inside && !plain && name ~ /^x/) {
        # the called cell is the last word that is not a parameter
        words = 0
        for (k = 1; k <= lines; k++)
            words = collect(text[k], words)
        cell = ""
        for (k = words; k >= 1; k--)
            if (word[k] !~ /=/) {
                cell = tolower(word[k])
                break
            }
        if (cell !~ /_asap7_/ && !(cell in bare_cell))
            suffix = " key={lufrel_mix(key, " hash_of(first[1]) ")}"
    } else if (inside && !plain && name ~ /^n/) {
        for (k = 1; k <= lines; k++)
            if (tolower(text[k]) ~ /delvtrand/) {
                print "part_draws.awk: " first[1] " already has a delvtrand" > "/dev/stderr"
                failed = 1
            }
        suffix = " delvtrand={" sigma "*lufrel_gauss(lufrel_state, " hash_of(first[1]) ")}"
        drawn++
    }
    for (k = 1; k <= lines; k++)
        print text[k] (k == last ? suffix : "")
    if (after != "")
        print after
    lines = 0
}

function collect(line, words,    part, count, k) {
    sub(/^\+/, "", line)
    count = split(line, part, " ")
    for (k = 1; k <= count; k++)
        word[++words] = part[k]
    return words
}

mode == "netlist" && FNR == 1 && with_functions {
    functions()
}

mode == "netlist" && /^\+/ {
    text[++lines] = $0
    last = lines
    next
}

mode == "netlist" && /^[ \t]*\*/ && lines > 0 {
    text[++lines] = $0
    next
}

mode == "netlist" {
    statement()
    text[++lines] = $0
    last = lines
    next
}

# ------------------------------------------------------------------------------
# Listing
# ------------------------------------------------------------------------------
# Listing lines read "number : n.instance.device nodes ... delvtrand= value".
# The first instance of the path names the deck's instance of a block, and
# the map gives its place in the part.

mode == "listing" && /delvtrand=/ {
    name = $3
    if ($2 != ":" || tolower(name) !~ /^n\./) {
        print "part_draws.awk: unreadable listing line " FNR " of " FILENAME > "/dev/stderr"
        failed = 1
        exit 1
    }
    value = $0
    sub(/.*delvtrand= */, "", value)
    sub(/[ \t].*/, "", value)
    if (value !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
        print "part_draws.awk: delvtrand of " name " is not a number" > "/dev/stderr"
        failed = 1
        exit 1
    }
    top = tolower(name)
    sub(/^n\./, "", top)
    rest = top
    sub(/\..*/, "", top)
    sub(/^[^.]*/, "", rest)
    if (!(top in place_of)) {
        print "part_draws.awk: instance " top " of " name " has no place in the part" > "/dev/stderr"
        failed = 1
        exit 1
    }
    device = "n." place_of[top] rest
    if (device in drawn_value) {
        if (drawn_value[device] + 0 != value + 0) {
            print "part_draws.awk: " device " draws " drawn_value[device] " in one deck and " value " in another" > "/dev/stderr"
            failed = 1
            exit 1
        }
        if (!((device, top) in seen_as))
            shared[device] = 1
    } else {
        drawn_value[device] = value
        printf "%8d : %s delvtrand= %s\n", ++listed, device, value
    }
    seen_as[device, top] = 1
    next
}

END {
    if (failed)
        exit 1
    if (mode == "netlist") {
        statement()
        if (!keyed) {
            print "part_draws.awk: no subcircuit to key in " FILENAME > "/dev/stderr"
            exit 1
        }
    }
    if (mode == "listing") {
        if (listed == 0) {
            print "part_draws.awk: the listings hold no draw" > "/dev/stderr"
            exit 1
        }
        count = 0
        for (device in shared)
            count++
        if (report != "")
            printf "draw_devices = %d\ndraw_shared_devices = %d\n", listed, count > report
    }
}
