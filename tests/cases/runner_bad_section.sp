* runner: a library section that does not exist (@LIB@ is runner_sections.lib)
.lib "@LIB@" xx
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
