# vinlog

no markers here
