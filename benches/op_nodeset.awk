# ==============================================================================
# op_nodeset.awk
# Node voltages of an ASCII operating point as .nodeset lines
# ==============================================================================

/^No. Variables:/ { count = $3 }
/^Variables:/ { part = "names"; next }
/^Values:/ { part = "values"; found = 0; next }
part == "names" && NF >= 3 { name[$1] = $2; kind[$1] = $3 }
part == "values" { for (field = (found == 0 && NF == 2) ? 2 : 1; field <= NF; field++) value[found++] = $field }

END {
    if (found != count || count == 0)
        exit 1
    for (k = 0; k < count; k++)
        if (kind[k] == "voltage" && name[k] !~ /[#%]/)
            printf ".nodeset %s=%s\n", name[k], value[k]
}
