* a template that names a value its caller never passes
.subckt {{ cell.name }} {{ ports | join(' ') }}
.ends
